import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import plot_runs  # noqa: E402
from meas.settle import SettleError  # noqa: E402
from plots import modes  # noqa: E402

FREQUENCY = 28e9
AMPLITUDE = 0.01


def write_record(path, edge, tau, final_db, stop=60e-9):
    """Gain of 1e-3 (-60 dB) before the edge, then 1 - exp(-t/tau) up to final_db."""
    time = np.arange(0, stop, 1e-12)
    after = np.clip(time - edge, 0, None)
    gain = np.where(time < edge, 1e-3, 10 ** (final_db / 20) * (1 - np.exp(-after / tau)) + 1e-3)
    vin = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    vout = gain * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    np.savetxt(path, np.column_stack([time, vin, vout]))


def settled_after(tau):
    return -tau * np.log(1 - 10 ** (-1 / 20))


def kept_modes(runs, wake=(5e-9, 1e-9, 18.0), change=(31e-9, 2e-9, 15.0)):
    folder = plot_runs.make_run(runs, "modes", "tt")
    write_record(folder / "tx.txt", *wake)
    write_record(folder / "rx.txt", *change)
    (folder / "edges.txt").write_text(f"wake_edge_s {wake[0]}\nchange_edge_s {change[0]}\n")
    return folder


def test_trace(tmp_path):
    write_record(tmp_path / "tx.txt", 5e-9, 1e-9, 18.0)
    after, gain_db, result = modes.trace(tmp_path / "tx.txt", 5e-9)
    assert after[0] == pytest.approx(-modes.BEFORE + 0.5 / FREQUENCY, abs=1e-13)
    assert gain_db[after < -2 / FREQUENCY] == pytest.approx(-60.0, abs=0.01)
    assert gain_db[-1] == pytest.approx(18.0, abs=0.01)
    assert result.settle_time == pytest.approx(settled_after(1e-9), abs=40e-12)


@pytest.mark.parametrize("wake, change", [
    ((5e-9, 1e-9, 18.0), (31e-9, 2e-9, 15.0)),
    ((5e-9, 2e-9, 15.0), (31e-9, 1e-9, 18.0)),
])
def test_plot(tmp_path, wake, change):
    kept_modes(tmp_path / "runs", wake, change)
    png = tmp_path / "modes.png"
    values = modes.plot(tmp_path / "runs", png)
    assert 0 < png.stat().st_size < 100e3
    assert values["wake_to_tx_ns"] == pytest.approx(settled_after(wake[1]) * 1e9, abs=0.04)
    assert values["tx_to_rx_ns"] == pytest.approx(settled_after(change[1]) * 1e9, abs=0.04)
    assert values["wake_to_tx_final_gain_db"] == pytest.approx(wake[2], abs=0.01)
    assert values["tx_to_rx_final_gain_db"] == pytest.approx(change[2], abs=0.01)
    assert values["tx_to_rx_gain_before_edge_db"] == pytest.approx(-60.0, abs=0.1)


def test_missing_edge_fails(tmp_path):
    folder = kept_modes(tmp_path / "runs")
    (folder / "edges.txt").write_text("wake_edge_s 5e-09\n")
    with pytest.raises(SettleError, match="change_edge_s"):
        modes.plot(tmp_path / "runs", tmp_path / "modes.png")
    assert modes.main([str(tmp_path / "runs"), str(tmp_path / "modes.png")]) == 1


def test_garbled_record_fails(tmp_path):
    folder = kept_modes(tmp_path / "runs")
    (folder / "rx.txt").write_text((CASES / "settle_garbled.txt").read_text())
    with pytest.raises(SettleError):
        modes.plot(tmp_path / "runs", tmp_path / "modes.png")


def test_no_tone_before_the_edge_fails(tmp_path):
    folder = kept_modes(tmp_path / "runs")
    write_record(folder / "tx.txt", 5e-9, 1e-9, 18.0)
    data = np.loadtxt(folder / "tx.txt")
    data[data[:, 0] < 4.9e-9, 1] = 0
    np.savetxt(folder / "tx.txt", data)
    with pytest.raises(SettleError, match="no input tone"):
        modes.plot(tmp_path / "runs", tmp_path / "modes.png")
