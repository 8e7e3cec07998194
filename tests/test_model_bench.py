import pytest

from benches import model
from meas.common import MeasurementError

CLEAN = """Circuit: rostrx core with its tanks
OSDI(debug) n.xrfant.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
The temperature limiting function received NaN.
Note: Dynamic gmin stepping completed
No. of Data Rows : 161
"""


def test_clean_log_passes():
    model.check_log(CLEAN, "deck")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 5.5e-09",
    "Error: no such vector S_1_1",
    "Warning: unrecognized parameter (tx_gmm) - ignored",
    "tran simulation(s) aborted",
    "Error: The operating point could not be simulated successfully.",
])
def test_trouble_fails(line):
    with pytest.raises(MeasurementError):
        model.check_log(CLEAN + line + "\n", "deck")


def test_staircase_steps_and_length():
    expression, end = model.staircase([-50.0, -40.0, -39.0])
    assert end == pytest.approx(model.FIRST_NS + 2 * model.DWELL_NS)
    assert expression.startswith("-50 + 5*(1+tanh(")
    assert "0.5*(1+tanh((time-1.5n)" in expression
