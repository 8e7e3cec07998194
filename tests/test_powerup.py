import numpy as np
import pytest

from meas import powerup

FREQUENCY = 28e9
AMPLITUDE = 0.01
RELEASE = 60e-9
STOP = 110e-9


def write_record(path, start, tau, final_db):
    """Gain that rises from far below to final_db with time constant tau from start."""
    time = np.arange(0, STOP, 1e-12)
    after = np.clip(time - start, 0, None)
    gain = np.where(time < start, 1e-3, 10 ** (final_db / 20) * (1 - np.exp(-after / tau)) + 1e-3)
    vin = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    vout = gain * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    np.savetxt(path, np.column_stack([time, vin, vout]))


def expected_ns(delay, tau):
    # Within 1 dB of the final gain once 1 - exp(-t/tau) reaches 10^(-1/20).
    return (delay - tau * np.log(1 - 10 ** (-1 / 20))) * 1e9


@pytest.fixture
def run(tmp_path):
    # The line comes 8 ns after the reset release, as the synchroniser and two
    # state edges put it.
    write_record(tmp_path / "tx.txt", RELEASE + 8e-9, 4e-9, 20.0)
    (tmp_path / "edges.txt").write_text(f"release_s {RELEASE}\n")
    return tmp_path


def figures(capsys, folder, final_ns="45"):
    status = powerup.main(["--edges", str(folder / "edges.txt"), "--tx", str(folder / "tx.txt"),
                           "--final-ns", final_ns])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


def test_known_settling_and_gain(run, capsys):
    status, values = figures(capsys, run)
    assert status == 0
    assert values["release_to_gain_ns"] == pytest.approx(expected_ns(8e-9, 4e-9), abs=0.06)
    assert values["tx_gain_db"] == pytest.approx(20.0, abs=0.05)


def test_time_counts_from_the_release(run, capsys):
    (run / "edges.txt").write_text(f"release_s {RELEASE + 4e-9}\n")
    status, values = figures(capsys, run)
    assert status == 0
    assert values["release_to_gain_ns"] == pytest.approx(expected_ns(4e-9, 4e-9), abs=0.06)


def test_missing_release_fails(run, capsys):
    (run / "edges.txt").write_text("wake_edge_s 6e-08\n")
    status, values = figures(capsys, run)
    assert status != 0 and not values


def test_garbled_edge_file_fails(run, capsys):
    (run / "edges.txt").write_text("release_s sixty\n")
    status, values = figures(capsys, run)
    assert status != 0 and not values


def test_missing_record_fails(run, capsys):
    (run / "tx.txt").unlink()
    status, values = figures(capsys, run)
    assert status != 0 and not values


def test_final_gain_beyond_the_record_fails(run, capsys):
    status, values = figures(capsys, run, final_ns="60")
    assert status != 0 and not values


def test_gain_not_settled_fails(tmp_path, capsys):
    write_record(tmp_path / "tx.txt", RELEASE + 40e-9, 4e-9, 20.0)
    (tmp_path / "edges.txt").write_text(f"release_s {RELEASE}\n")
    status, values = figures(capsys, tmp_path)
    assert status != 0 and not values
