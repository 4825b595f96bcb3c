"""Reasons for unmeasured rows, read from a crossing run's log"""

import sys

import pytest

from support import CASES, ROOT

sys.path.insert(0, str(ROOT / "doc"))
import crossings  # noqa: E402
from results import ResultsError  # noqa: E402

LOG = CASES / "crossings" / "run.log"


def test_unmeasured_rows(progress):
    progress("read the rows that a failed ngspice run left unmeasured, and no missed row")
    reasons = crossings.unmeasured(LOG)
    assert sorted(reasons) == ["ramp_bias_vce", "ramp_vce"]
    assert reasons["ramp_vce"] == (
        "1 of 1 runs gave no value: at typical_cold_low vdd=2.7, ngspice: doAnalyses: TRAN:  Timestep too small"
    )


def test_missing_log(tmp_path, progress):
    progress("a run with no log fails")
    with pytest.raises(ResultsError, match="file not found"):
        crossings.unmeasured(tmp_path / "run.log")
