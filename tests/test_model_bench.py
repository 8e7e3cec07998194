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


def test_gains_lead_the_printed_figures(capsys):
    figures = {"block_tx_gain_db": 30.25, "fit_tx_gm_ms": 12.0, "rx_gain_error_db": 0.2,
               "model_rx_gain_db": 22.9, "model_tx_gain_db": 30.2}
    model.print_figures(figures)
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["model_tx_gain_db", "model_rx_gain_db", "rx_gain_error_db",
                     "block_tx_gain_db", "fit_tx_gm_ms"]


def test_figure_not_finite_fails():
    with pytest.raises(MeasurementError):
        model.figure("model_tx_gain_db", float("nan"))
