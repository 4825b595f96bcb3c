"""Datasheet tables from values.csv"""

import re
import subprocess
import sys

import pytest

from support import CASES, ROOT

DATASHEET = CASES / "datasheet"
RUN = "extracted layout, `signoff run`"

sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402


def generate(tmp_path, values, *options):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text((DATASHEET / "datasheet.md").read_text())
    command = [
        sys.executable,
        str(ROOT / "doc" / "datasheet.py"),
        "--config", str((DATASHEET / "config.toml").relative_to(ROOT)),
        "--pending", str(DATASHEET / "pending"),
        "--datasheet", str(sheet),
        "--run", str(values),
        *map(str, options),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, sheet.read_text()


def table_rows(text):
    # split on the pipes between cells, not on those escaped inside a parameter
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| row |"):
            cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip("|"))]
            rows[cells[0]] = cells[1:]
    return rows


def write_values(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_tables_in_both_orders(tmp_path, progress, order):
    progress(f"generate the datasheet tables from values.csv written {order}")
    header, *lines = (DATASHEET / "values.csv").read_text().splitlines()
    if order == "backward":
        lines.reverse()
    values = write_values(tmp_path / "values.csv", [header, *lines])
    result, text = generate(tmp_path, values)
    assert result.returncode == 0, result.stderr

    # rows of the specification
    rows = table_rows(text)
    assert rows["gain_fwd"] == [
        "S21 at 10 GHz, full mode, port 1 to port 2", "every corner", ">= 10 dB", "13.09 dB", "11.35 dB (slow_hot)", RUN
    ]
    assert rows["flat_fwd"][0] == "largest |S21(f) - S21(10 GHz)| from 2 to 20 GHz"
    assert rows["flat_fwd"][3:5] == ["1.42 dB", "1.67 dB (slow_hot)"]
    assert rows["nf_fwd_stretch"][2:5] == ["<= 4.5 dB, stretch", "3.57 dB", "5.01 dB (slow_hot), stretch missed"]
    assert rows["drift_fwd"][1:5] == [
        "tt at 2.3 and 2.5 V and at 27 and 105 C", "<= 1.5 dB", "0 dB", "0.5 dB (tt vdd=2.3 temp=105)"
    ]
    assert rows["vce_limit"][1:5] == ["every corner at 2.7 V", "<= 1.5 V", "1.38 V (vdd=2.7)", "1.395 V (fast_hot vdd=2.7)"]
    assert rows["low_current_mismatch"][1:] == ["3 mismatch samples of tt", "<= 0.55", "", "0.4939 (tt sample 2)", RUN]

    # rows with no value yet
    assert rows["model_agreement"][1:] == [
        "every corner", "<= 1 dB", "no value yet", "no value yet (open, in signoff/pending)", "model, not run yet"
    ]
    assert rows["op1db_stretch"][1:] == [
        "every corner", ">= 0 dBm, stretch", "no value yet", "no value yet (stretch not measured)", "model, not run yet"
    ]

    # own row from a bench that leaves the drawn cell out, and the corners
    assert rows["helper_phase_margin"][3:] == ["68.4 deg", "64.3 deg (fast_hot)", "schematic, `signoff run` (bench loop)"]
    assert rows["slow_hot"] == ["ss", "2.3 V", "105 C", "wcs (HBT, resistors, capacitors)"]
    assert rows["fast_hot"] == ["ff", "2.7 V", "105 C", "hbt bcs, res wcs, cap wcs"]
    assert rows["tt"] == ["tt", "2.5 V", "27 C", "typical"]
    intro = " ".join(text.split())
    assert f"({values})" in intro
    assert "The run simulated the whole of core, every block drawn in it, from its extracted layout" in intro
    assert "and the cells outside it (bias) from their schematics. The loop bench lists no drawn cell" in intro
    assert "Hand table" not in text and "Hand layout table" in text and text.endswith("Prose after the tables.\n")
    progress(f"gain_fwd {rows['gain_fwd'][2:5]}, model_agreement {rows['model_agreement'][2:4]}")


def test_missed_row(tmp_path, progress):
    progress("miss the gain limit at slow_hot")
    lines = (DATASHEET / "values.csv").read_text().replace("gain_fwd,slow_hot,11.35", "gain_fwd,slow_hot,9.5")
    values = write_values(tmp_path / "values.csv", lines.splitlines())
    result, text = generate(tmp_path, values)
    assert result.returncode == 0, result.stderr
    assert table_rows(text)["gain_fwd"][3:5] == ["13.09 dB", "9.5 dB (slow_hot), missed"]


FAILURES = {
    "missing row": (
        lambda lines: [line for line in lines if not line.startswith("vce_limit,")],
        "row vce_limit has no value and is not in signoff/pending",
    ),
    "garbled value": (lambda lines: [line.replace(",13.09,", ",13.O9,") for line in lines], "cannot parse '13.O9'"),
    "unknown row": (lambda lines: lines + ["gain_rev,tt,13.1,dB,schematic"], "no row gain_rev"),
}


@pytest.mark.parametrize("case", list(FAILURES))
def test_bad_values_fail(tmp_path, progress, case):
    mutate, expected = FAILURES[case]
    progress(f"datasheet case: {case}")
    values = write_values(tmp_path / "values.csv", mutate((DATASHEET / "values.csv").read_text().splitlines()))
    result, text = generate(tmp_path, values)
    assert result.returncode == 2, result.stderr
    assert expected in result.stderr
    assert "Hand table" in text
    progress(result.stderr.strip().splitlines()[-1])


def test_missing_values_file(tmp_path, progress):
    progress("generate from a values.csv that is not there")
    result, text = generate(tmp_path, tmp_path / "values.csv")
    assert result.returncode == 2
    assert "values.csv: file not found" in result.stderr
    assert "Hand table" in text


def test_layout_table(progress):
    progress("layout table from a known outline and labels")
    labels = [("b1", "TopMetal1", 40, 60.5), ("a1", "TopMetal1", 40, 1.5), ("xf1_e1a", "Metal2", 3.95, 6.2)]
    text = datasheet.layout_text("core", "core.gds", (100.5, 82.9), ["a1", "b1"], labels, "flat.gds")
    assert text.startswith("core measures 100.5 by 82.9 um.")
    assert text.splitlines()[-2:] == ["| a1 | TopMetal1 | 40 | 1.5 |", "| b1 | TopMetal1 | 40 | 60.5 |"]

    progress("a port with two pins, listed bottom to top")
    doubled = labels + [("a1", "TopMetal2", 90, 0.5)]
    text = datasheet.layout_text("core", "core.gds", (100.5, 82.9), ["a1", "b1"], doubled, "flat.gds")
    assert text.splitlines()[-3:-1] == ["| a1 | TopMetal2 | 90 | 0.5 |", "| a1 | TopMetal1 | 40 | 1.5 |"]

    progress("a port without a label")
    with pytest.raises(datasheet.ResultsError, match="no label for port tap of core"):
        datasheet.layout_text("core", "core.gds", (100.5, 82.9), ["a1", "tap"], labels, "flat.gds")


def test_returns_bench_sources(progress):
    progress("the returns bench lists the drawn macro, but its shift rows come from its own schematic copies")
    benches = {"returns": {"name": "returns", "command": "python3 benches/returns.py", "cell": ["macro", "coil"]}}
    shift = {"name": "returns_gain_shift", "figure": "returns.gain_shift_db"}
    match = {"name": "returns_match", "figure": "returns.match_db"}
    assert datasheet.source(shift, benches, ["macro"]) == ("schematic", "`signoff run` (bench returns)")
    assert datasheet.source(match, benches, ["macro"]) == ("extracted layout", "`signoff run`")
