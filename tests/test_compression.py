import math

import numpy as np
import pytest

from meas import compression

F0 = 28e9


def cubic_record(path, a1=10.0, a3=300.0, start=5e-3, rate_db=1.0, length=40e-9,
                 vce_columns=True, vce_gains=(-5.0, 5.0)):
    """y = a1*x - a3*x^3 for a 28 GHz tone whose amplitude is held 2 ns, then rises."""
    time = np.arange(0, length, 0.5e-12)
    amplitude = start * 10 ** (rate_db * 1e9 * np.maximum(time - 2e-9, 0) / 20)
    x = amplitude * np.sin(2 * np.pi * F0 * time)
    y = a1 * x - a3 * x ** 3
    names = ["time", "vin", "vout"]
    columns = [time, x, y]
    if vce_columns:
        names += ["vce_p", "vce_n"]
        columns += [1.1 + vce_gains[0] * x, 1.1 + vce_gains[1] * x]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")
    return path


def input_amplitude(a1, a3, compression=1.0):
    # fundamental of a1*A - 0.75*a3*A^3 is the given number of dB below a1*A
    return math.sqrt((1 - 10 ** (-compression / 20)) * a1 / (0.75 * a3))


def closed_form_dbm(a1, a3, load=100.0):
    output = 10 ** (-1 / 20) * a1 * input_amplitude(a1, a3)
    return 10 * math.log10(output ** 2 / (2 * load) / 1e-3)


@pytest.mark.parametrize("a1, a3", [(10.0, 300.0), (20.0, 150.0)])
def test_cubic(tmp_path, a1, a3):
    path = cubic_record(tmp_path / "compression_tx.txt", a1=a1, a3=a3)
    result = compression.compression_point(compression.read_waveform(path))
    assert result["op1db_dbm"] == pytest.approx(closed_form_dbm(a1, a3), abs=0.05)
    assert result["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.01)
    # Vce swings 5x the input, read up to the compression point
    assert result["vce_min_v"] == pytest.approx(1.1 - 5 * input_amplitude(a1, a3), abs=0.005)
    assert result["vce_peak_v"] == pytest.approx(1.1 + 5 * input_amplitude(a1, a3), abs=0.005)
    assert result["vce_peak_3db_v"] == pytest.approx(1.1 + 5 * input_amplitude(a1, a3, 3.0), abs=0.005)


@pytest.mark.parametrize("vce_gains", [(8.0, -3.0), (-3.0, 8.0)])
def test_vce_peak_3db_picks_the_higher_column(tmp_path, vce_gains):
    path = cubic_record(tmp_path / "compression_tx.txt", vce_gains=vce_gains)
    result = compression.compression_point(compression.read_waveform(path))
    # the column with gain 8 peaks at 1.1 + 8A, the other at 1.1 + 3A
    assert result["vce_peak_3db_v"] == pytest.approx(1.1 + 8 * input_amplitude(10.0, 300.0, 3.0), abs=0.008)
    assert result["vce_min_v"] == pytest.approx(1.1 - 8 * input_amplitude(10.0, 300.0), abs=0.008)


def test_short_of_3db_fails(tmp_path):
    # the ramp stops between the 1 dB and the 3 dB point
    stop = 2e-9 + 20 * math.log10(input_amplitude(10.0, 300.0, 2.0) / 5e-3) * 1e-9
    path = cubic_record(tmp_path / "compression_tx.txt", length=stop)
    with pytest.raises(compression.MeasurementError, match="never fell by 3 dB"):
        compression.compression_point(compression.read_waveform(path))
    assert compression.main([str(tmp_path)]) != 0


def test_missing_vce_fails(tmp_path):
    cubic_record(tmp_path / "compression_tx.txt", vce_columns=False)
    with pytest.raises(compression.MeasurementError, match="collector-emitter"):
        compression.figures(tmp_path)
    assert compression.main([str(tmp_path)]) != 0


def test_main_prints_figures(tmp_path, capsys):
    cubic_record(tmp_path / "compression_tx.txt")
    assert compression.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tx_op1db_dbm"]) == pytest.approx(closed_form_dbm(10.0, 300.0), abs=0.05)
    assert float(printed["vce_peak_3db_v"]) == pytest.approx(1.1 + 5 * input_amplitude(10.0, 300.0, 3.0), abs=0.005)


def test_no_compression_fails(tmp_path):
    path = cubic_record(tmp_path / "compression_tx.txt", a3=0.0)
    with pytest.raises(compression.MeasurementError, match="never fell"):
        compression.compression_point(compression.read_waveform(path))
    assert compression.main([str(tmp_path)]) != 0


def test_too_short_fails(tmp_path):
    path = cubic_record(tmp_path / "compression_tx.txt", length=2.5e-9)
    with pytest.raises(compression.MeasurementError):
        compression.compression_point(compression.read_waveform(path))


def test_missing_file(tmp_path):
    with pytest.raises(compression.MeasurementError):
        compression.read_waveform(tmp_path / "compression_tx.txt")
    assert compression.main([str(tmp_path)]) != 0


def test_garbled_file(tmp_path):
    (tmp_path / "compression_tx.txt").write_text("time vin vout\n0 0 0\n1e-12 0.1\n2e-12 abc 3\n")
    with pytest.raises(compression.MeasurementError):
        compression.read_waveform(tmp_path / "compression_tx.txt")
    assert compression.main([str(tmp_path)]) != 0
