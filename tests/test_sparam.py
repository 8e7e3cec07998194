import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import sparam_cases as cases  # noqa: E402
from meas import sparam  # noqa: E402


def write_pair(folder, frequency, tx, rx):
    cases.write(folder / "sparam_tx.txt", frequency, tx)
    cases.write(folder / "sparam_rx.txt", frequency, rx)


def db(x):
    return 20 * math.log10(x)


def test_balanced_pad(tmp_path):
    frequency = cases.grid()
    pad = cases.balanced_pad(frequency, 10.0)
    write_pair(tmp_path, frequency, pad, pad)
    values = sparam.figures(tmp_path)
    a2 = 0.1   # |S21|^2 of a 10 dB pad
    for mode in ("tx", "rx"):
        assert values[f"{mode}_gain_db"] == pytest.approx(-10.0, abs=0.01)
        assert values[f"{mode}_isolation_db"] == pytest.approx(-10.0, abs=0.01)
        assert values[f"{mode}_k_min"] == pytest.approx((1 + a2 ** 2) / (2 * a2), rel=1e-6)
        assert values[f"{mode}_delta_max"] == pytest.approx(a2, rel=1e-6)
        assert values[f"{mode}_s11_db"] < -200


def test_directions(tmp_path):
    # TX forward is com to ant, RX forward is ant to com
    frequency = cases.grid()
    quiet = cases.two_port(frequency, 0.1, 0.01, 0.01, 0.1)
    tx = cases.from_mixed(cases.two_port(frequency, 0.3, 10 ** (20 / 20), 10 ** (-40 / 20), 0.2), quiet)
    rx = cases.from_mixed(cases.two_port(frequency, 0.25, 10 ** (-45 / 20), 10 ** (16 / 20), 0.15), quiet)
    write_pair(tmp_path, frequency, tx, rx)
    values = sparam.figures(tmp_path)
    assert values["tx_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert values["rx_gain_db"] == pytest.approx(16.0, abs=0.01)
    assert values["tx_isolation_db"] == pytest.approx(-40.0, abs=0.01)
    assert values["rx_isolation_db"] == pytest.approx(-45.0, abs=0.01)
    assert values["tx_s11_db"] == pytest.approx(db(0.3), abs=0.01)
    assert values["tx_s22_db"] == pytest.approx(db(0.2), abs=0.01)
    assert values["rx_s11_db"] == pytest.approx(db(0.25), abs=0.01)
    assert values["rx_s22_db"] == pytest.approx(db(0.15), abs=0.01)


def bump(frequency, centre, height_db, floor_db, width=0.3e9):
    shape = np.exp(-((frequency - centre) / width) ** 2)
    return 10 ** (floor_db / 20) + (10 ** (height_db / 20) - 10 ** (floor_db / 20)) * shape


@pytest.mark.parametrize("first, second", [(27e9, 29e9), (29e9, 27e9)])
def test_worst_in_band(tmp_path, first, second):
    frequency = cases.grid(0.1e9)
    # the larger bump at 20 GHz lies outside the band and must not count
    reverse = np.maximum.reduce([bump(frequency, first, -35, -60), bump(frequency, second, -38, -60),
                                 bump(frequency, 20e9, -20, -60)])
    s11 = np.maximum(bump(frequency, first, -8, -20), bump(frequency, second, -12, -20))
    dd = cases.two_port(frequency, s11, 10.0, reverse, 0.1)
    tx = cases.from_mixed(dd, cases.two_port(frequency, 0.1, 0.01, 0.01, 0.1))
    write_pair(tmp_path, frequency, tx, tx)
    values = sparam.figures(tmp_path)
    assert values["tx_isolation_db"] == pytest.approx(-35.0, abs=0.05)
    assert values["tx_s11_db"] == pytest.approx(-8.0, abs=0.05)


@pytest.mark.parametrize("worse", ["dd", "cc"])
def test_worse_mode_sets_stability(tmp_path, worse):
    # with S11 = S22 = 0 and loop product p: K = (1 + p^2)/(2p) and |delta| = p
    frequency = cases.grid()
    strong = 0.5 * np.exp(-((frequency - 10e9) / 2e9) ** 2) + 0.1
    weak = 0.4 * np.exp(-((frequency - 60e9) / 2e9) ** 2) + 0.1
    first = cases.two_port(frequency, 0, 1.0, strong, 0)
    second = cases.two_port(frequency, 0, 1.0, weak, 0)
    dd, cc = (first, second) if worse == "dd" else (second, first)
    network = cases.from_mixed(dd, cc)
    write_pair(tmp_path, frequency, network, network)
    values = sparam.figures(tmp_path)
    p = 0.6
    assert values["tx_k_min"] == pytest.approx((1 + p * p) / (2 * p), rel=1e-3)
    assert values["tx_delta_max"] == pytest.approx(p, rel=1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(sparam.MeasurementError):
        sparam.figures(tmp_path)
    assert sparam.main([str(tmp_path)]) != 0


def test_garbled_file(tmp_path):
    frequency = cases.grid()
    cases.write(tmp_path / "sparam_rx.txt", frequency, cases.balanced_pad(frequency, 3))
    shutil.copy(CASES / "sparam_garbled.txt", tmp_path / "sparam_tx.txt")
    with pytest.raises(sparam.MeasurementError):
        sparam.figures(tmp_path)
    assert sparam.main([str(tmp_path)]) != 0


def test_coarse_sweep_fails(tmp_path):
    frequency = np.arange(1e9, 81e9, 2e9)
    pad = cases.balanced_pad(frequency, 10.0)
    write_pair(tmp_path, frequency, pad, pad)
    with pytest.raises(sparam.MeasurementError, match="resolve"):
        sparam.figures(tmp_path)


def test_short_sweep_fails(tmp_path):
    frequency = np.arange(1e9, 40e9, 0.1e9)
    pad = cases.balanced_pad(frequency, 10.0)
    write_pair(tmp_path, frequency, pad, pad)
    with pytest.raises(sparam.MeasurementError, match="80 GHz"):
        sparam.figures(tmp_path)
