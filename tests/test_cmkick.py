import math

import numpy as np
import pytest

from meas import cmkick

KICK = 1e-9


def ring(time, amplitude=30e-3, tau=2e-9, frequency=20e9, baseline=1.18):
    after = np.maximum(time - KICK, 0)
    return baseline + amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after)


def write(path, time, vcm):
    with open(path, "w") as handle:
        handle.write("time vcm\n")
        np.savetxt(handle, np.column_stack([time, vcm]), fmt="%.12e")
    return path


TIME = np.arange(0, 12e-9, 1e-12)


def test_known_decay():
    # the envelope window opens 9.5 ns after the kick, the peak sits a quarter cycle in
    tau = 2e-9
    expected = 20 * math.log10(math.exp((9.5e-9 - 12.5e-12) / tau))
    assert cmkick.decay_db(TIME, ring(TIME, tau=tau)) == pytest.approx(expected, abs=0.2)


def test_ring_below_floor_is_a_large_decay():
    value = cmkick.decay_db(TIME, ring(TIME, tau=0.1e-9))
    assert value == pytest.approx(20 * math.log10(30e-3 * math.exp(-12.5e-12 / 0.1e-9) / 1e-6), abs=0.1)


def test_growing_ring_reads_no_decay():
    assert cmkick.decay_db(TIME, ring(TIME, tau=-20e-9)) < 0.5


def test_no_kick_fails():
    with pytest.raises(cmkick.MeasurementError, match="not seen"):
        cmkick.decay_db(TIME, np.full_like(TIME, 1.18))


def test_short_record_fails():
    time = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(cmkick.MeasurementError, match="span"):
        cmkick.decay_db(time, ring(time))


@pytest.mark.parametrize("slow_case", ["tx_mid", "rx_ant"])
def test_worst_case_is_reported(tmp_path, slow_case):
    for case in cmkick.CASES:
        tau = 3e-9 if case == slow_case else 1e-9
        write(tmp_path / f"cmkick_{case}.txt", TIME, ring(TIME, tau=tau))
    values = cmkick.figures(tmp_path)
    expected = 20 * math.log10(math.exp((9.5e-9 - 12.5e-12) / 3e-9))
    assert values["decay_db"] == pytest.approx(expected, abs=0.2)
    assert values[f"decay_{slow_case}_db"] == values["decay_db"]


def test_missing_file(tmp_path):
    with pytest.raises(cmkick.MeasurementError):
        cmkick.figures(tmp_path)
    assert cmkick.main([str(tmp_path)]) != 0


def test_garbled_file(tmp_path):
    for case in cmkick.CASES:
        write(tmp_path / f"cmkick_{case}.txt", TIME, ring(TIME))
    (tmp_path / "cmkick_rx_mid.txt").write_text("time vcm\n0 1.18\n1e-12 nan\n2e-12\n")
    with pytest.raises(cmkick.MeasurementError):
        cmkick.figures(tmp_path)
    assert cmkick.main([str(tmp_path)]) != 0
