"""Reading the reports of the antenna and density checks"""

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
