import math
from pathlib import Path

import numpy as np
import pytest

from meas import loadpull

F0 = 28e9
CASES = Path(__file__).parent / "cases"
A1, A3 = 10.0, 300.0


def input_amplitude(compression):
    # fundamental of a1*A - 0.75*a3*A^3 is the given number of dB below a1*A
    return math.sqrt((1 - 10 ** (-compression / 20)) * A1 / (0.75 * A3))


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")


def load_record(path, vce_gain, length=7.5e-9, a3=A3):
    """y = a1*x - a3*x^3 for a tone held 1 ns, then rising 5 dB/ns; Vce 1.1 V plus vce_gain times x."""
    time = np.arange(0, length, 1e-12)
    amplitude = 5e-3 * 10 ** (5e9 * np.maximum(time - 1e-9, 0) / 20)
    x = amplitude * np.sin(2 * np.pi * F0 * time)
    write(path, ["time", "vsrc", "vin", "vout", "vce_tx_p", "vce_tx_n"],
          [time, 2 * x, x, A1 * x - a3 * x ** 3, 1.1 + vce_gain * x, 1.1 - vce_gain * x])


def bench(folder, gains, **nominal):
    load_record(folder / "loadpull_nominal.txt", 0.2, **nominal)
    for phase, gain in gains.items():
        load_record(folder / f"loadpull_{phase}.txt", gain)


GAINS = {"0": 1.0, "90": 2.0, "180": 0.5, "270": 1.5}


@pytest.mark.parametrize("gains", [GAINS, dict(zip(GAINS, reversed(list(GAINS.values()))))])
def test_worst_phase(tmp_path, gains):
    bench(tmp_path, gains)
    values = loadpull.figures(tmp_path)
    # the ramp grows 2% a cycle, and the window ends with the cycle past the level
    for name, compression in (("1db", 1.0), ("3db", 3.0)):
        amplitude = input_amplitude(compression)
        assert values[f"vce_peak_{name}_v"] == pytest.approx(1.1 + 2.0 * amplitude, abs=0.01)
        for phase, gain in gains.items():
            assert values[f"vce_{phase}deg_{name}_v"] == pytest.approx(1.1 + gain * amplitude, abs=0.01)
        drive = 10 * math.log10((2 * amplitude) ** 2 / 800 / 1e-3)
        assert values[f"drive_{name}_dbm"] == pytest.approx(drive, abs=0.2)
    assert values["vce_nominal_3db_v"] == pytest.approx(1.1 + 0.2 * input_amplitude(3.0), abs=0.01)


def test_load_record_too_short_fails(tmp_path):
    bench(tmp_path, GAINS)
    load_record(tmp_path / "loadpull_90.txt", 2.0, length=5e-9)
    with pytest.raises(loadpull.MeasurementError, match="record ends"):
        loadpull.figures(tmp_path)
    assert loadpull.main([str(tmp_path)]) != 0


def test_no_compression_fails(tmp_path):
    bench(tmp_path, GAINS, a3=0.0)
    with pytest.raises(loadpull.MeasurementError, match="never fell"):
        loadpull.figures(tmp_path)


def test_missing_phase_fails(tmp_path):
    bench(tmp_path, GAINS)
    (tmp_path / "loadpull_180.txt").unlink()
    with pytest.raises(loadpull.MeasurementError, match="no such file"):
        loadpull.figures(tmp_path)
    assert loadpull.main([str(tmp_path)]) != 0


def test_garbled_phase_fails(tmp_path):
    bench(tmp_path, GAINS)
    (tmp_path / "loadpull_270.txt").write_text((CASES / "loadpull_garbled.txt").read_text())
    with pytest.raises(loadpull.MeasurementError):
        loadpull.figures(tmp_path)
    assert loadpull.main([str(tmp_path)]) != 0


def test_missing_vce_fails(tmp_path):
    bench(tmp_path, GAINS)
    (tmp_path / "loadpull_0.txt").write_text("time vsrc vin vout\n0 0 0 0\n1e-12 0.1 0.05 0.5\n")
    with pytest.raises(loadpull.MeasurementError, match="collector-emitter"):
        loadpull.figures(tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    bench(tmp_path, GAINS)
    assert loadpull.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vce_peak_3db_v"]) == pytest.approx(1.1 + 2.0 * input_amplitude(3.0), abs=0.01)
