import math
from pathlib import Path

import numpy as np
import pytest

from meas import rx_overdrive

F0 = 28e9
CASES = Path(__file__).parent / "cases"
TDROP = 4.5e-9
PEAK_VIN = math.sqrt(0.8) / 2    # 0 dBm available from 100 ohm into a matched port


def emf_amplitude(time, drop=TDROP):
    """The deck's envelope: -50 dBm, 20 dB/ns from 1.2 ns to 0 dBm, back to -50 dBm at drop."""
    def dbm(level):
        return np.sqrt(0.8 * 10 ** (level / 10))
    level = np.minimum(-50 + 20e9 * np.maximum(time - 1.2e-9, 0), 0)
    return dbm(-50) + (dbm(level) - dbm(-50)) * 0.5 * (1 - np.tanh((time - drop) / 20e-12))


def record(path, gains=(0.5, 0.9), tau=1e-9, deficit_db=6.0, length=11.5e-9, drop=TDROP, vce=True):
    """Gain 10 (20 dB) before the drop, then deficit_db dB low, decaying with tau."""
    time = np.arange(0, length, 1e-12)
    vsrc = emf_amplitude(time, drop) * np.sin(2 * np.pi * F0 * time)
    vin = vsrc / 2
    deficit = np.where(time > drop, deficit_db * np.exp(-(time - drop) / tau), 0.0)
    vout = 10 * 10 ** (-deficit / 20) * vin
    names = ["time", "vsrc", "vin", "vout"]
    columns = [time, vsrc, vin, vout]
    if vce:
        names += ["vce_a_p", "vce_a_n", "vce_b_p", "vce_b_n"]
        columns += [1.0 + gains[0] * vin, 1.0 - gains[0] * vin, 0.9 + gains[1] * vin, 0.9 - gains[1] * vin]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")
    return path


@pytest.mark.parametrize("gains", [(0.5, 0.9), (0.9, 0.5)])
def test_peaks_and_recovery(tmp_path, gains):
    record(tmp_path / "rx_overdrive.txt", gains=gains)
    values = rx_overdrive.figures(tmp_path)
    assert values["vce_a_v"] == pytest.approx(1.0 + gains[0] * PEAK_VIN, abs=0.002)
    assert values["vce_b_v"] == pytest.approx(0.9 + gains[1] * PEAK_VIN, abs=0.002)
    assert values["vce_peak_v"] == pytest.approx(max(1.0 + gains[0] * PEAK_VIN, 0.9 + gains[1] * PEAK_VIN),
                                                 abs=0.002)
    assert values["rx_voltage_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert values["input_max_dbm"] == pytest.approx(0.0, abs=0.05)
    # 6 dB decaying with 1 ns is within 1 dB after ln(6) ns
    assert values["recovery_ns"] == pytest.approx(math.log(6.0), abs=0.06)


def test_recovery_follows_tau(tmp_path):
    record(tmp_path / "rx_overdrive.txt", tau=0.5e-9, deficit_db=10.0)
    assert rx_overdrive.figures(tmp_path)["recovery_ns"] == pytest.approx(0.5 * math.log(10.0), abs=0.06)


def test_gain_high_after_the_drop(tmp_path):
    # an overshoot recovers like a deficit of the same size
    record(tmp_path / "rx_overdrive.txt", deficit_db=-6.0)
    assert rx_overdrive.figures(tmp_path)["recovery_ns"] == pytest.approx(math.log(6.0), abs=0.06)


def test_never_recovers_fails(tmp_path):
    record(tmp_path / "rx_overdrive.txt", tau=10e-9)
    with pytest.raises(rx_overdrive.MeasurementError, match="not back"):
        rx_overdrive.figures(tmp_path)
    assert rx_overdrive.main([str(tmp_path)]) != 0


def test_drive_never_drops_fails(tmp_path):
    record(tmp_path / "rx_overdrive.txt", drop=20e-9)
    with pytest.raises(rx_overdrive.MeasurementError, match="never drops"):
        rx_overdrive.figures(tmp_path)


def test_missing_vce_fails(tmp_path):
    record(tmp_path / "rx_overdrive.txt", vce=False)
    with pytest.raises(rx_overdrive.MeasurementError, match="collector-emitter"):
        rx_overdrive.figures(tmp_path)
    assert rx_overdrive.main([str(tmp_path)]) != 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(rx_overdrive.MeasurementError, match="no such file"):
        rx_overdrive.figures(tmp_path)
    assert rx_overdrive.main([str(tmp_path)]) != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "rx_overdrive.txt").write_text((CASES / "rx_overdrive_garbled.txt").read_text())
    with pytest.raises(rx_overdrive.MeasurementError):
        rx_overdrive.figures(tmp_path)
    assert rx_overdrive.main([str(tmp_path)]) != 0


def test_main_prints_figures(tmp_path, capsys):
    record(tmp_path / "rx_overdrive.txt")
    assert rx_overdrive.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vce_peak_v"]) == pytest.approx(0.9 + 0.9 * PEAK_VIN, abs=0.002)
    assert float(printed["recovery_ns"]) == pytest.approx(math.log(6.0), abs=0.06)


@pytest.mark.parametrize("gains", [(0.5, 2.0), (2.0, 0.5)])
def test_input_within_the_limit(tmp_path, gains):
    # 0.9 + 2 vin passes 1.4 V once vin > 0.25 V (-5.05 dBm available), and
    # 1.0 + 2 vin once vin > 0.2 V (-6.99 dBm)
    record(tmp_path / "rx_overdrive.txt", gains=gains)
    columns = rx_overdrive.read_record(tmp_path / "rx_overdrive.txt")
    expected = -5.05 if gains[1] > gains[0] else -6.99
    assert rx_overdrive.input_within(columns) == pytest.approx(expected, abs=0.8)


def test_input_within_the_limit_never_passed(tmp_path):
    record(tmp_path / "rx_overdrive.txt", gains=(0.5, 0.9))
    assert rx_overdrive.figures(tmp_path)["input_within_bvceo_dbm"] == pytest.approx(0.0, abs=0.05)
