import math

import numpy as np
import pytest

from benches import model_records as records
from meas.common import MeasurementError

Z0 = 100.0


def two_tone_record(a1, a3, amplitude, start=0.0, stop=23e-9, step=0.2e-12):
    """y = a1 x + a3 x^3 for two equal tones of the given amplitude."""
    time = np.arange(start, stop, step)
    x = amplitude * sum(np.sin(2 * np.pi * f * time) for f in records.TONES)
    return time, a1 * x + a3 * x ** 3


def test_intercept_of_a_cubic():
    # For y = a1 x + a3 x^3 the output intercept amplitude is a1 sqrt(4 a1 / (3 |a3|)).
    a1, a3, amplitude = 10.0, -2.0, 0.02
    time, signal = two_tone_record(a1, a3, amplitude)
    ptone = 10 * math.log10((2 * amplitude) ** 2 / 0.8)
    fundamental, product, oip3, iip3 = records.intercept(time, signal, ptone)
    expected = 10 * math.log10((a1 * math.sqrt(4 * a1 / (3 * abs(a3)))) ** 2 / (2 * Z0) / 1e-3)
    assert oip3 == pytest.approx(expected, abs=0.05)
    gain = fundamental - ptone
    assert iip3 == pytest.approx(oip3 - gain, abs=1e-9)
    assert product < fundamental - 20


def test_intercept_moves_with_the_cubic():
    time, weak = two_tone_record(10.0, -1.0, 0.02)
    _, strong = two_tone_record(10.0, -4.0, 0.02)
    oip3_weak = records.intercept(time, weak, -30.0)[2]
    oip3_strong = records.intercept(time, strong, -30.0)[2]
    assert oip3_weak - oip3_strong == pytest.approx(10 * math.log10(4), abs=0.05)


def test_short_record_fails():
    time, signal = two_tone_record(10.0, -2.0, 0.02, stop=10e-9)
    with pytest.raises(MeasurementError):
        records.intercept(time, signal, -30.0)


def test_silent_record_fails():
    time, signal = two_tone_record(10.0, -2.0, 0.02)
    with pytest.raises(MeasurementError):
        records.intercept(time, signal * 0, -30.0)
