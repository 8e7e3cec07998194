from pathlib import Path

import numpy as np
import pytest

from meas import settle as meas_settle
from meas.settle import SettleError, read_wrdata, settle

FREQUENCY = 28e9
EDGE = 10e-9
STOP = 40e-9
AMPLITUDE = 0.01
FINAL_DB = 18.0
UNDER_1DB = 1 - 10 ** (-1 / 20)
OVER_1DB = 10 ** (1 / 20) - 1
CYCLE = 1 / FREQUENCY


def record(gain, seed=7):
    """Tone through a time-varying linear gain, on ngspice-like uneven steps,
    with a phase shift, an offset and a second harmonic at the output."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4e-12, 1.6e-12, size=int(STOP / 1e-12) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= STOP]
    omega = 2 * np.pi * FREQUENCY
    g = gain(time)
    vin = AMPLITUDE * np.sin(omega * time)
    vout = (g * AMPLITUDE * np.sin(omega * time + 1.2) + 0.05
            + 0.2 * g * AMPLITUDE * np.sin(2 * omega * time))
    return time, vin, vout


def exponential(start_ratio, tau):
    final = 10 ** (FINAL_DB / 20)

    def gain(time):
        x = np.clip(time - EDGE, 0, None)
        settled = final * (1 - (1 - start_ratio) * np.exp(-x / tau))
        return np.where(time < EDGE, final * start_ratio, settled)
    return gain


def write(path, time, vin, vout, columns=3):
    with open(path, "w") as handle:
        handle.write("time v(in) v(out)\n" if columns == 3 else "time v(in) time v(out)\n")
        for t, a, b in zip(time, vin, vout):
            row = (t, a, b) if columns == 3 else (t, a, t, b)
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# KNOWN ANSWERS
def test_settle_from_below():
    tau = 2e-9
    expected = tau * np.log((1 - 1e-3) / UNDER_1DB)          # 4.435 ns
    result = settle(*record(exponential(1e-3, tau)), EDGE)
    assert result.settle_time == pytest.approx(expected, abs=0.06e-9)
    assert result.final_gain_db == pytest.approx(FINAL_DB, abs=0.02)


def test_final_gain_is_read_21_ns_after_the_edge():
    def slope(time):
        x = np.clip(time - EDGE, 0, None)
        return 10 ** ((FINAL_DB + 0.02 * (x - 20.5e-9) / 1e-9) / 20)
    result = settle(*record(slope), EDGE)
    assert result.final_gain_db == pytest.approx(FINAL_DB, abs=0.02)
    assert result.settle_time < 0.1e-9


def test_factor_of_two_in_tau_is_seen():
    tau = 2e-9
    expected = tau * np.log((1 - 1e-3) / UNDER_1DB)
    result = settle(*record(exponential(1e-3, 2 * tau)), EDGE)
    assert abs(result.settle_time - expected) > 2e-9


def test_settle_from_above():
    tau = 1.5e-9
    expected = tau * np.log(2 / OVER_1DB)                    # 4.195 ns
    result = settle(*record(exponential(3.0, tau)), EDGE)
    assert result.settle_time == pytest.approx(expected, abs=0.06e-9)
    assert result.final_gain_db == pytest.approx(FINAL_DB, abs=0.02)


def test_edge_and_sign():
    time, vin, vout = record(exponential(1e-3, 2e-9))
    early = settle(time, vin, vout, EDGE)
    late = settle(time, vin, vout, EDGE + 1e-9)
    assert late.settle_time == pytest.approx(early.settle_time - 1e-9, abs=0.04e-9)
    swapped = settle(time, vout, vin, EDGE)
    assert swapped.final_gain_db == pytest.approx(-FINAL_DB, abs=0.02)


def test_gain_that_never_settles_fails():
    final = 10 ** (FINAL_DB / 20)

    def wobble(time):
        return final * (1 + 0.3 * np.sin(2 * np.pi * 100e6 * time))
    with pytest.raises(SettleError, match="does not settle"):
        settle(*record(wobble), EDGE)


def test_record_too_short_fails():
    time, vin, vout = record(exponential(1e-3, 2e-9))
    keep = time < 30e-9
    with pytest.raises(SettleError, match="does not cover"):
        settle(time[keep], vin[keep], vout[keep], EDGE)


def test_coarse_steps_fail():
    time, vin, vout = record(exponential(1e-3, 2e-9))
    with pytest.raises(SettleError, match="too coarse"):
        settle(time[::20], vin[::20], vout[::20], EDGE)


# FILES AND COMMAND LINE
@pytest.mark.parametrize("columns", [3, 4])
def test_command_line(tmp_path, capsys, columns):
    path = tmp_path / "modes_tx.txt"
    write(path, *record(exponential(1e-3, 2e-9)), columns=columns)
    status = meas_settle.main([str(path), "--edge-ns", "10", "--settle-name", "wake_to_tx_ns",
                               "--gain-name", "tx_gain_db"])
    assert status == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["wake_to_tx_ns"]) == pytest.approx(4.435, abs=0.06)
    assert float(lines["tx_gain_db"]) == pytest.approx(FINAL_DB, abs=0.02)


def test_missing_file_fails(tmp_path, capsys):
    status = meas_settle.main([str(tmp_path / "absent.txt"), "--edge-ns", "10",
                               "--gain-name", "tx_gain_db"])
    assert status != 0
    captured = capsys.readouterr()
    assert "no such file" in captured.err
    assert "tx_gain_db" not in captured.out


def test_garbled_file_fails():
    with pytest.raises(SettleError, match="not a row of numbers"):
        read_wrdata(Path(__file__).parent / "cases" / "settle_garbled.txt")


def test_never_settling_command_fails(tmp_path, capsys):
    final = 10 ** (FINAL_DB / 20)
    path = tmp_path / "modes_rx.txt"
    write(path, *record(lambda time: final * (1 + 0.3 * np.sin(2 * np.pi * 100e6 * time))))
    status = meas_settle.main([str(path), "--edge-ns", "10", "--settle-name", "tx_to_rx_ns"])
    assert status != 0
    assert "tx_to_rx_ns" not in capsys.readouterr().out


def test_gain_entering_the_band_late_fails():
    def creep(time):
        x = np.clip(time - EDGE, 0, None)
        return 10 ** ((FINAL_DB - 8 * np.clip(1 - x / 22e-9, 0, None)) / 20)
    with pytest.raises(SettleError, match="does not settle"):
        settle(*record(creep), EDGE)
