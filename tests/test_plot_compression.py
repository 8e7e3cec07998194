import math
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import plot_runs  # noqa: E402
from meas.common import MeasurementError  # noqa: E402
from plots import common  # noqa: E402
from plots import compression  # noqa: E402

F0 = 28e9
PARAMS = ".param fin=28g hold=2n rate=1e9 pstart=-50\n"


def record(folder, a1=10.0, a3=300.0, port=0.5, params=PARAMS, length=40e-9):
    """The deck's ramped EMF, a port voltage of port times the EMF, and y = a1 x - a3 x^3."""
    time = np.arange(0, length, 0.5e-12)
    available = -50 + 1e9 * np.maximum(time - 2e-9, 0)
    emf = np.sqrt(0.8 * 10 ** (available / 10)) * np.sin(2 * np.pi * F0 * time)
    vin = port * emf
    vout = a1 * vin - a3 * vin ** 3
    with open(folder / "compression_tx.txt", "w") as handle:
        handle.write("time vin vout vce_p vce_n\n")
        np.savetxt(handle, np.column_stack([time, vin, vout, 1.1 + vin, 1.1 - vin]), fmt="%.10e")
    (folder / "run.sp").write_text("rostrx TX output 1 dB compression at 28 GHz\n" + params + ".end\n")
    return folder


def closed_form(a1, a3):
    # input amplitude at 1 dB of compression of a1 x - 0.75 a3 x^3
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * a1 / (0.75 * a3))
    output = 10 ** (-1 / 20) * a1 * amplitude
    return 10 * math.log10(output ** 2 / 200 / 1e-3), 10 * math.log10((2 * amplitude) ** 2 / 800 / 1e-3)


@pytest.mark.parametrize("a1, a3", [(10.0, 300.0), (20.0, 1200.0)])
def test_matched_cubic(tmp_path, a1, a3):
    folder = record(tmp_path, a1, a3)
    columns = compression.read_waveform(folder / "compression_tx.txt")
    ramp = common.deck_params(folder / "run.sp", compression.RAMP)
    available, output, gain = compression.transfer(columns, ramp)
    values = compression.compression_figures(available, output, gain)
    op1db, ip1db = closed_form(a1, a3)
    # a matched source gives a port voltage of half the EMF, so the transducer gain is a1^2
    assert values["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.01)
    assert values["op1db_dbm"] == pytest.approx(op1db, abs=0.05)
    assert values["ip1db_dbm"] == pytest.approx(ip1db, abs=0.05)
    assert values["pin_max_dbm"] == pytest.approx(-12, abs=0.1)


def test_plot(tmp_path):
    folder = record(plot_runs.make_run(tmp_path / "runs", "compression", "tt"))
    png = tmp_path / "compression.png"
    values = compression.plot(tmp_path / "runs", png)
    assert 0 < png.stat().st_size < 100e3
    # with the port at half the EMF, the bench's voltage-gain figure is the same point
    assert values["op1db_dbm"] == pytest.approx(values["bench_op1db_dbm"], abs=0.05)
    assert (folder / "run.sp").is_file()


@pytest.mark.parametrize("params", [
    ".param fin=28g hold=2n rate=1e9 pstart=-62\n",
    ".param fin=28g hold=2n rate=1e9 pstart=-38\n",
])
def test_ramp_that_did_not_run_fails(tmp_path, params):
    folder = record(tmp_path, params=params)
    columns = compression.read_waveform(folder / "compression_tx.txt")
    ramp = common.deck_params(folder / "run.sp", compression.RAMP)
    with pytest.raises(MeasurementError, match="EMF"):
        compression.transfer(columns, ramp)


def test_uncompressed_record_fails(tmp_path):
    folder = record(tmp_path, a3=0.0)
    assert compression.main([str(tmp_path), str(tmp_path / "c.png")]) == 1
    columns = compression.read_waveform(folder / "compression_tx.txt")
    ramp = common.deck_params(folder / "run.sp", compression.RAMP)
    with pytest.raises(MeasurementError, match="never fell"):
        compression.compression_figures(*compression.transfer(columns, ramp))


def test_garbled_record_fails(tmp_path):
    folder = record(plot_runs.make_run(tmp_path / "runs", "compression", "tt"))
    path = folder / "compression_tx.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        compression.plot(tmp_path / "runs", tmp_path / "c.png")


# DECK PARAMETERS
@pytest.mark.parametrize("text, value", [
    ("28g", 28e9), ("2n", 2e-9), ("1e9", 1e9), ("-50", -50.0), ("1meg", 1e6),
    ("5m", 5e-3), ("100pF", 100e-12), ("1.5k", 1500.0), (".5u", 0.5e-6),
])
def test_spice_number(text, value):
    assert common.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{vdd/2}", "2nn1", "", "g28", "1.2.3"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasurementError):
        common.spice_number(text)


@pytest.mark.parametrize("params, match", [
    (".param fin=28g hold=2n rate=1e9\n", "no .param pstart"),
    (".param fin=28g hold=2n rate=1e9 pstart=-50\n.param hold=3n\n", "twice"),
    (".param fin=28g hold={2n} rate=1e9 pstart=-50\n", "SPICE number"),
])
def test_deck_params_fail(tmp_path, params, match):
    (tmp_path / "run.sp").write_text("title\n" + params)
    with pytest.raises(MeasurementError, match=match):
        common.deck_params(tmp_path / "run.sp", compression.RAMP)


def test_deck_params_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        common.deck_params(tmp_path / "run.sp", compression.RAMP)
