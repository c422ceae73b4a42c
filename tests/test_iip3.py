import numpy as np
import pytest

from babuwb import MeasurementError
from babuwb.iip3 import common_period, iip3_figures

RS = 50.0
F1, F2 = 3.95e9, 4.05e9
STOP = 60e-9


def amplitude(dbm):
    """Voltage amplitude of one tone at a matched 50 ohm input."""
    return np.sqrt(2 * RS * 1e-3 * 10 ** (dbm / 10))


def two_tone(pin, iip3, sign=-1.0, gain=3.0, seed=2):
    steps = np.random.default_rng(seed).uniform(2e-12, 5e-12, int(STOP / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < STOP], STOP)
    a3 = 4 / (3 * amplitude(iip3) ** 2)  # a1 = 1
    x = amplitude(pin) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return time, gain * (x + sign * a3 * x ** 3)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
@pytest.mark.parametrize("pin, iip3", [(-40.0, -10.0), (-50.0, 0.0)])
def test_cubic_with_known_iip3(pin, iip3, sign):
    time, rfout = two_tone(pin, iip3, sign)
    result = iip3_figures(time, rfout, STOP, pin, F1, F2)["iip3_dbm"]
    assert result == pytest.approx(iip3, abs=0.2)


def test_common_period_of_the_bench_tones():
    assert common_period(F1, F2) == pytest.approx(20e-9)


def test_truncated_two_tone_run_fails():
    time, rfout = two_tone(-40.0, -10.0)
    keep = time < 45e-9
    with pytest.raises(MeasurementError, match="truncated"):
        iip3_figures(time[keep], rfout[keep], STOP, -40.0, F1, F2)


def test_run_shorter_than_two_common_periods_fails():
    time, rfout = two_tone(-40.0, -10.0)
    keep = time <= 30e-9
    with pytest.raises(MeasurementError, match="no whole"):
        iip3_figures(time[keep], rfout[keep], time[keep][-1], -40.0, F1, F2)
