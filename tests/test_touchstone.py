import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import plot_runs  # noqa: E402
import sparam_cases as cases  # noqa: E402
from meas.common import MeasurementError  # noqa: E402
from meas.sparam import read_matrix  # noqa: E402
from plots import touchstone  # noqa: E402


def attenuators(frequency):
    """com_p to ant_p through 10 dB and com_n to ant_n through 6 dB, each one way
    only (the reverse is 40 dB down), with a different reflection at each port."""
    s = np.zeros((len(frequency), 4, 4), complex)
    turn = np.exp(-2j * np.pi * frequency / 100e9)
    s[:, 2, 0] = 10 ** (-10 / 20) * turn
    s[:, 0, 2] = 0.01 * turn
    s[:, 3, 1] = 10 ** (-6 / 20) * turn
    s[:, 1, 3] = 0.01j * turn
    for port, reflection in enumerate((0.1, 0.2j, -0.3, 0.05 - 0.05j)):
        s[:, port, port] = reflection
    return s


def parse(path):
    """Frequency and S of a 4-port Touchstone 1 file in Hz and RI, rows in port order."""
    numbers = []
    header = None
    for line in path.read_text().splitlines():
        line = line.split("!")[0].strip()
        if line.startswith("#"):
            header = line.split()
        elif line:
            numbers += [float(x) for x in line.split()]
    assert header[1:] == ["Hz", "S", "RI", "R", "50.0"]
    table = np.array(numbers).reshape(-1, 33)
    s = (table[:, 1::2] + 1j * table[:, 2::2]).reshape(-1, 4, 4)
    return table[:, 0], s


def test_attenuators_read_back(tmp_path):
    frequency = np.linspace(1e9, 80e9, 11)
    cases.write(tmp_path / "sparam_tx.txt", frequency, attenuators(frequency))
    read_frequency, s = read_matrix(tmp_path / "sparam_tx.txt")
    path = touchstone.write_s4p(tmp_path / "pads.s4p", read_frequency, s, ["four pads"])

    # S31 is b3 / a1, so the 10 dB path sits in row 3, column 1
    text_frequency, text_s = parse(path)
    assert text_frequency == pytest.approx(frequency)
    assert np.abs(text_s[:, 2, 0]) == pytest.approx(10 ** (-10 / 20), rel=1e-9)
    assert np.abs(text_s[:, 0, 2]) == pytest.approx(0.01, rel=1e-9)
    assert np.abs(text_s[:, 3, 1]) == pytest.approx(10 ** (-6 / 20), rel=1e-9)
    assert text_s[:, 1, 1] == pytest.approx(0.2j)
    assert text_s == pytest.approx(attenuators(frequency), abs=1e-9)

    network = skrf.Network(str(path))
    assert network.nports == 4
    assert network.z0 == pytest.approx(50.0)
    assert network.s == pytest.approx(attenuators(frequency), abs=1e-9)


def test_comments_name_the_ports(tmp_path):
    frequency = np.linspace(1e9, 80e9, 11)
    path = touchstone.write_s4p(tmp_path / "pads.s4p", frequency, attenuators(frequency),
                                touchstone.port_comments("rx", "slow_hot", "a run"))
    text = path.read_text()
    for number, name in enumerate(("com_p", "com_n", "ant_p", "ant_n"), 1):
        assert f"!   port {number} {name}\n" in text
    assert "RX mode S-parameters at corner slow_hot" in text
    assert text.index("port 1 com_p") < text.index("# Hz S RI R 50")


def test_write_all(tmp_path):
    runs = tmp_path / "runs"
    frequency = np.linspace(1e9, 80e9, 11)
    tx = attenuators(frequency)
    rx = tx.transpose(0, 2, 1)
    for corner in ("tt", "fast_cold"):
        folder = plot_runs.make_run(runs, "sparam", corner)
        cases.write(folder / "sparam_tx.txt", frequency, tx)
        cases.write(folder / "sparam_rx.txt", frequency, rx)
    assert touchstone.main([str(runs), str(tmp_path / "out"), "--corners", "tt,fast_cold"]) == 0
    for corner in ("tt", "fast_cold"):
        assert parse(tmp_path / "out" / f"rostrx_tx_{corner}.s4p")[1] == pytest.approx(tx, abs=1e-9)
        assert parse(tmp_path / "out" / f"rostrx_rx_{corner}.s4p")[1] == pytest.approx(rx, abs=1e-9)
        assert "extracted by Magic" in (tmp_path / "out" / f"rostrx_rx_{corner}.s4p").read_text()


def test_missing_corner_fails(tmp_path):
    assert touchstone.main([str(tmp_path / "runs"), str(tmp_path / "out"), "--corners", "tt"]) == 1


def test_wrong_name_or_shape_fails(tmp_path):
    frequency = np.linspace(1e9, 80e9, 11)
    with pytest.raises(MeasurementError, match="s4p"):
        touchstone.write_s4p(tmp_path / "pads.s2p", frequency, attenuators(frequency), [])
    with pytest.raises(MeasurementError, match="4 by 4"):
        touchstone.write_s4p(tmp_path / "pads.s4p", frequency, attenuators(frequency)[:, :2, :2], [])
