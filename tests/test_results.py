"""README results tables from values.csv"""

import subprocess
import sys

import pytest

from support import CASES, ROOT

RESULTS = CASES / "results"


def generate(tmp_path, values, *options):
    readme = tmp_path / "README.md"
    readme.write_text((RESULTS / "README.md").read_text())
    command = [
        sys.executable,
        str(ROOT / "doc" / "results.py"),
        "--config", str((RESULTS / "config.toml").relative_to(ROOT)),
        "--pending", str(RESULTS / "pending"),
        "--readme", str(readme),
        "--run", str(values),
        *map(str, options),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result, readme.read_text()


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] != "row":
            rows[cells[0]] = cells[1:]
    return rows


def write_values(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_tables_in_both_orders(tmp_path, progress, order):
    progress(f"generate the tables from values.csv written {order}")
    header, *lines = (RESULTS / "values.csv").read_text().splitlines()
    if order == "backward":
        lines.reverse()
    values = write_values(tmp_path / "values.csv", [header, *lines])
    result, text = generate(tmp_path, values)
    assert result.returncode == 0, result.stderr

    rows = table_rows(text)
    assert rows["gain_fwd"] == [">= 10 dB", "13.09 dB", "11.35 dB (slow_hot)", "met"]
    assert rows["nf_fwd_stretch"] == ["<= 4.5 dB", "3.57 dB", "5.01 dB (slow_hot)", "stretch missed"]
    assert rows["drift_fwd"] == ["<= 1.5 dB", "0 dB", "0.5 dB (tt vdd=2.3 temp=105)", "met"]
    assert rows["vce_limit"] == ["<= 1.5 V", "1.38 V (vdd=2.7)", "1.395 V (fast_hot vdd=2.7)", "met"]
    assert rows["low_current_mismatch"] == ["<= 0.55", "", "0.4939 (tt sample 2)", "met"]
    assert rows["model_agreement"] == ["<= 1 dB", "", "", "open, in signoff/pending"]
    assert rows["op1db_stretch"] == [">= 0 dBm", "", "", "stretch not measured"]
    assert rows["core_current"] == ["3 to 6.5 mA", "4.4 mA", "3.2 mA (fast_hot)", "met"]
    assert "Hand table" not in text and text.endswith("<!-- results end -->\n\nProse after the tables.\n")
    assert "`signoff run` simulates schematics only, because no cell in" in " ".join(text.split())
    progress(f"gain_fwd {rows['gain_fwd']}")


def test_missed_row_and_schematic_columns(tmp_path, progress):
    progress("miss the gain limit at slow_hot and add schematic columns")
    lines = (RESULTS / "values.csv").read_text().replace("gain_fwd,slow_hot,11.35", "gain_fwd,slow_hot,9.5")
    values = write_values(tmp_path / "values.csv", lines.splitlines())
    result, text = generate(tmp_path, values, "--schematic", RESULTS / "values.csv")
    assert result.returncode == 0, result.stderr
    assert "| value at tt, `signoff run` | worst (where), `signoff run` | status, `signoff run` |" in text
    assert "| status, `signoff sim --schematic` |" in text
    assert table_rows(text)["gain_fwd"][1:] == ["13.09 dB", "9.5 dB (slow_hot)", "missed"] + [
        "13.09 dB", "11.35 dB (slow_hot)", "met"
    ]


def test_unmeasured_schematic_row(tmp_path, progress):
    progress("leave vce_limit out of the schematic values alone")
    lines = [line for line in (RESULTS / "values.csv").read_text().splitlines() if not line.startswith("vce_limit,")]
    schematic = write_values(tmp_path / "schematic.csv", lines)
    result, text = generate(tmp_path, RESULTS / "values.csv", "--schematic", schematic)
    assert result.returncode == 0, result.stderr
    assert table_rows(text)["vce_limit"][-3:] == ["", "", "not measured"]
    assert table_rows(text)["vce_limit"][3] == "met"
    assert "marked not measured in their columns" in " ".join(text.split())


FAILURES = {
    "missing row": (lambda lines: [line for line in lines if not line.startswith("vce_limit,")], "row vce_limit has no value"),
    "no tt value": (lambda lines: [line for line in lines if not line.startswith("gain_fwd,tt,")], "row gain_fwd has no value at tt"),
    "garbled value": (lambda lines: [line.replace(",13.09,", ",13.O9,") for line in lines], "line 3: cannot parse '13.O9'"),
    "short line": (lambda lines: lines + ["gain_fwd,tt,13.09"], "line 21: 3 fields"),
    "unknown row": (lambda lines: lines + ["gain_rev,tt,13.1,dB,schematic"], "no row gain_rev"),
    "repeated value": (lambda lines: lines + [lines[2]], "row gain_fwd at tt is given twice"),
    "wrong header": (lambda lines: ["row,where,value,unit"] + lines[1:], "the first line is not row,where,value,unit,netlist"),
}


@pytest.mark.parametrize("case", list(FAILURES))
def test_bad_values_fail(tmp_path, progress, case):
    mutate, expected = FAILURES[case]
    progress(f"results case: {case}")
    values = write_values(tmp_path / "values.csv", mutate((RESULTS / "values.csv").read_text().splitlines()))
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
