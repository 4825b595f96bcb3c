"""Reading the reports of the antenna and density checks, and the spacing check on drawn cases"""

import json
import os
import re
import subprocess
import sys

import pytest

from support import CASES, ROOT

REPORTS = CASES / "layout_checks"


def read(report):
    return subprocess.run(
        [sys.executable, str(ROOT / "checks" / "layout_checks.py"), "report", str(report)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_one_violation(progress):
    progress("antenna report with one marker in a placed cell")
    result = read(REPORTS / "one_violation.lyrdb")
    assert result.returncode == 1, f"expected exit 1, got {result.returncode}:\n{result.stdout}{result.stderr}"
    lines = result.stdout.splitlines()
    assert lines[-1] == "report: 1 violations"
    assert "  Ant.b_TopMetal1  1" in lines
    assert "  Ant.e_TopMetal1  0" in lines

    # the marker sits in control, which the macro places at (240, 96.15)
    assert "Ant.b_TopMetal1 in control at (245.27, 106.9)-(245.72, 107.9), ratio 611.7" in result.stdout


def test_clean(progress):
    progress("density report without markers")
    result = read(REPORTS / "clean.lyrdb")
    assert result.returncode == 0, f"expected exit 0, got {result.returncode}:\n{result.stdout}{result.stderr}"
    assert result.stdout.splitlines()[-1] == "report: 0 violations"


def cut_short(text):
    return text[: len(text) // 2]


def undeclared_rule(text):
    return text.replace("<category>'Ant.b_TopMetal1'</category>", "<category>'Ant.b_TopMetal3'</category>")


@pytest.mark.parametrize("name, change", [("missing", None), ("cut short", cut_short),
                                          ("undeclared rule", undeclared_rule)])
def test_unreadable(name, change, tmp_path, progress):
    progress(f"{name} report")
    report = tmp_path / "antenna.lyrdb"
    if change:
        report.write_text(change((REPORTS / "one_violation.lyrdb").read_text()))
    result = read(report)
    assert result.returncode == 2, f"expected exit 2, got {result.returncode}:\n{result.stdout}{result.stderr}"
    assert "violations" not in result.stdout, f"an unread report was counted:\n{result.stdout}"
    assert result.stderr.startswith("report: error: "), result.stderr


# the space beside wide lines, on drawn cases

WIDE_LINES = json.loads((REPORTS / "wide_lines.json").read_text())["cases"]
DRAW = """
import json, sys
import klayout.db as db
case, path = json.loads(sys.argv[1]), sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for box in case["boxes"]:
    cell.shapes(layout.layer(*case["layer"])).insert(db.DBox(*box))
if "inductor" in case:
    cell.shapes(layout.layer(27, 0)).insert(db.DBox(*case["inductor"]))
if case.get("second_top"):
    layout.create_cell("other").shapes(layout.layer(*case["layer"])).insert(db.DBox(0, 0, 1, 1))
layout.write(path)
"""


def check_spacing(case, tmp_path):
    python = os.environ.get("PYTHON_EXE", "python3")
    gds = tmp_path / "case.gds"
    if case is not None:
        drawn = subprocess.run([python, "-c", DRAW, json.dumps(case), str(gds)], capture_output=True, text=True,
                               timeout=60)
        assert drawn.returncode == 0, drawn.stderr
    return subprocess.run([python, str(ROOT / "checks" / "layout_checks.py"), "spacing", str(gds)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case", WIDE_LINES, ids=[case["name"] for case in WIDE_LINES])
def test_wide_line_spacing(case, tmp_path, progress):
    progress(case["name"])
    result = check_spacing(case, tmp_path)
    expected = 1 if case["expect"] else 0
    assert result.returncode == expected, f"expected exit {expected}, got {result.returncode}:\n{result.stdout}{result.stderr}"
    lines = result.stdout.splitlines()
    assert lines[-1] == f"spacing: {sum(case['expect'].values())} violations"
    counts = {line.split()[0]: int(line.split()[1]) for line in lines if re.fullmatch(r"  \S+\s+\d+", line)}
    assert len(counts) == 11, f"expected the eleven rules in the summary:\n{result.stdout}"
    assert {rule: count for rule, count in counts.items() if count} == case["expect"]


@pytest.mark.parametrize("name, case", [("missing layout", None),
                                        ("two top cells", {**WIDE_LINES[0], "second_top": True})])
def test_spacing_cannot_decide(name, case, tmp_path, progress):
    progress(name)
    result = check_spacing(case, tmp_path)
    assert result.returncode == 2, f"expected exit 2, got {result.returncode}:\n{result.stdout}{result.stderr}"
    assert "violations" not in result.stdout, f"an unchecked layout was counted:\n{result.stdout}"
