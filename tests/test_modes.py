import numpy as np
import pytest

from meas import modes

FREQUENCY = 28e9
AMPLITUDE = 0.01


def gain_curve(time, edge, tau, final_db, creep_db_per_ns=0.0):
    """Gain that rises from far below to final_db with time constant tau,
    with a slow creep in dB that ends 60 ns after the edge."""
    after = np.clip(time - edge, 0, None)
    final = 10 ** (final_db / 20)
    creep_db = -creep_db_per_ns * np.clip(60e-9 - after, 0, None) / 1e-9
    return np.where(time < edge, 1e-3,
                    (final * (1 - np.exp(-after / tau)) + 1e-3) * 10 ** (creep_db / 20))


def write_record(path, edge, tau, final_db, stop, creep_db_per_ns=0.0):
    time = np.arange(0, stop, 1e-12)
    gain = gain_curve(time, edge, tau, final_db, creep_db_per_ns)
    vin = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    vout = gain * AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    np.savetxt(path, np.column_stack([time, vin, vout]))


def expected(tau):
    # Within 1 dB of the final gain when 1 - exp(-t/tau) reaches 10^(-1/20).
    return -tau * np.log(1 - 10 ** (-1 / 20))


EDGES = {
    "pd_edge_s": 1e-9, "wake_edge_s": 17e-9, "change_edge_s": 39e-9,
    "bias_on_rise_s": 1.4e-9, "tx_bias_rise_s": 17.5e-9, "tx_on_rise_s": 19.5e-9,
    "tx_on_fall_s": 39.5e-9, "tx_bias_fall_s": 39.5e-9, "rx_bias_rise_s": 41.5e-9,
    "rx_on_rise_s": 43.5e-9, "count_line_max_v": 0.005, "count_bias_max_v": 0.004,
    "rx_bias_late_min_v": 1.19, "rx_on_late_min_v": 1.19,
}


def write_edges(folder, **changes):
    edges = dict(EDGES, **changes)
    (folder / "edges.txt").write_text("".join(f"{name} {value}\n" for name, value in edges.items()))


@pytest.fixture
def run(tmp_path):
    write_record(tmp_path / "tx.txt", 17e-9, 1e-9, 18.0, 82e-9)
    write_record(tmp_path / "rx.txt", 39e-9, 2e-9, 15.0, 104e-9)
    write_edges(tmp_path)
    return tmp_path


def figures(capsys, folder, *extra):
    status = modes.main(["--edges", str(folder / "edges.txt"), "--tx", str(folder / "tx.txt"),
                         "--rx", str(folder / "rx.txt"), *extra])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}


def test_known_settling_and_gain(run, capsys):
    status, values = figures(capsys, run)
    assert status == 0
    assert values["wake_to_tx_ns"] == pytest.approx(expected(1e-9) * 1e9, abs=0.06)
    assert values["tx_to_rx_ns"] == pytest.approx(expected(2e-9) * 1e9, abs=0.06)
    assert values["tx_gain_db"] == pytest.approx(18.0, abs=0.05)
    assert values["rx_gain_db"] == pytest.approx(15.0, abs=0.05)
    assert values["pd_wake_ns"] == pytest.approx(16 + expected(1e-9) * 1e9, abs=0.06)


def test_edges_are_not_swapped(tmp_path, capsys):
    # The records' own edges are 2 ns apart and swapped against the edge
    # file, so a script that read the wrong edge would get 2 ns more or less.
    write_record(tmp_path / "tx.txt", 17e-9, 1e-9, 18.0, 82e-9)
    write_record(tmp_path / "rx.txt", 39e-9, 3e-9, 15.0, 104e-9)
    write_edges(tmp_path)
    status, values = figures(capsys, tmp_path)
    assert status == 0
    assert values["wake_to_tx_ns"] == pytest.approx(expected(1e-9) * 1e9, abs=0.06)
    assert values["tx_to_rx_ns"] == pytest.approx(expected(3e-9) * 1e9, abs=0.06)


def test_pd_wake_counts_from_the_pd_edge(run, capsys):
    write_edges(run, pd_edge_s=3e-9, bias_on_rise_s=3.4e-9)
    status, values = figures(capsys, run)
    assert status == 0
    assert values["pd_wake_ns"] == pytest.approx(14 + expected(1e-9) * 1e9, abs=0.06)


@pytest.mark.parametrize("changes", [
    {"count_line_max_v": 0.9},              # a line during the count
    {"count_bias_max_v": 0.9},              # a reference during the count
    {"tx_bias_rise_s": 19.5e-9},            # TX started one edge late
    {"tx_on_rise_s": 17.5e-9},              # line with its reference, no precharge
    {"rx_bias_rise_s": 39.5e-9},            # no break
    {"rx_on_late_min_v": 0.1},              # RX dropped before the end
    {"tx_on_fall_s": 30e-9},                # TX ended before its final gain
    {"bias_on_rise_s": 3.4e-9},             # bias started on the wrong edge
])
def test_controls_off_their_edges_fail(run, capsys, changes):
    write_edges(run, **changes)
    status, values = figures(capsys, run)
    assert status != 0 and not values


def test_gain_already_in_band_at_the_edge_fails(tmp_path, capsys):
    # A record whose gain is final from the start: the TX window did not
    # begin in sleep.
    write_record(tmp_path / "tx.txt", 0.0, 1e-12, 18.0, 82e-9)
    write_record(tmp_path / "rx.txt", 39e-9, 2e-9, 15.0, 104e-9)
    write_edges(tmp_path)
    status, values = figures(capsys, tmp_path)
    assert status != 0 and not values


def test_missing_edge_fails(run, capsys):
    (run / "edges.txt").write_text("wake_edge_s 17e-09\nchange_edge_s 39e-09\n")
    status, values = figures(capsys, run)
    assert status != 0 and not values


def test_garbled_edge_file_fails(run, capsys):
    (run / "edges.txt").write_text("wake_edge_s five\n")
    status, values = figures(capsys, run)
    assert status != 0 and not values


def test_missing_record_fails(run, capsys):
    (run / "rx.txt").unlink()
    status, values = figures(capsys, run)
    assert status != 0 and not values


def settling_of_curve(tau, final_db, creep_db_per_ns, final_delay):
    """Settling time of gain_curve found on a fine grid, and its final gain."""
    after = np.arange(0, final_delay, 1e-12)
    gain_db = 20 * np.log10(gain_curve(after, 0.0, tau, final_db, creep_db_per_ns))
    final_db_read = np.mean(gain_db[after >= final_delay - 2e-9])
    outside = np.flatnonzero(np.abs(gain_db - final_db_read) > 1.0)
    return after[outside[-1]], final_db_read


def test_long_window_reports_the_creep(tmp_path, capsys):
    write_record(tmp_path / "tx.txt", 17e-9, 1e-9, 18.0, 82e-9, creep_db_per_ns=0.01)
    write_record(tmp_path / "rx.txt", 79e-9, 2e-9, 15.0, 142e-9)
    write_edges(tmp_path, change_edge_s=79e-9, tx_on_fall_s=79.5e-9, tx_bias_fall_s=79.5e-9,
                rx_bias_rise_s=81.5e-9, rx_on_rise_s=83.5e-9)
    status, values = figures(capsys, tmp_path, "--long-ns", "60")
    assert status == 0
    short_time, short_gain = settling_of_curve(1e-9, 18.0, 0.01, 21e-9)
    long_time, long_gain = settling_of_curve(1e-9, 18.0, 0.01, 60e-9)
    assert values["tx_gain_db"] == pytest.approx(short_gain, abs=0.03)
    assert values["tx_gain_long_db"] == pytest.approx(long_gain, abs=0.03)
    assert values["tx_gain_change_db"] == pytest.approx(0.39, abs=0.03)
    assert values["wake_to_tx_ns"] == pytest.approx(short_time * 1e9, abs=0.06)
    assert values["wake_to_tx_long_ns"] == pytest.approx(long_time * 1e9, abs=0.06)
    assert values["wake_to_tx_change_ns"] == pytest.approx((long_time - short_time) * 1e9, abs=0.08)
    assert values["rx_gain_change_db"] == pytest.approx(0.0, abs=0.02)
    assert values["tx_to_rx_change_ns"] == pytest.approx(0.0, abs=0.04)


def test_long_window_beyond_the_record_fails(run, capsys):
    status, values = figures(capsys, run, "--long-ns", "90")
    assert status != 0 and not values
