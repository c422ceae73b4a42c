import numpy as np
import pytest

from babuwb import MeasurementError
from babuwb.spur import dbm, read_spur_figures, spur_figures

CLOCK = 62.4e6
HARMONIC = 64
PERIODS = 8
STOP = 2e-9 + 20 / CLOCK
READY_AT = 100e-9
S21 = 10 ** (12.0 / 20) * np.exp(0.7j)


def amplitude(power_dbm):
    """Peak voltage of a sine that gives this power in 50 ohm."""
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def time_grid(seed=3):
    steps = np.random.default_rng(seed).uniform(4e-12, 7.8e-12, int(STOP / 4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < STOP], STOP)


def run(spur_dbm, others=True):
    """The spur, with the clock's neighbouring harmonics and a settling offset beside it."""
    time = time_grid()
    rfout = amplitude(spur_dbm) * np.sin(2 * np.pi * HARMONIC * CLOCK * time + 0.3)
    if others:
        for harmonic, level in ((1, 1e-3), (63, 3e-4), (65, 3e-4), (128, 1e-4)):
            rfout += level * np.cos(2 * np.pi * harmonic * CLOCK * time)
        rfout += 2e-3 * np.exp(-time / 400e-9)
    ready = np.clip((time - READY_AT) / 100e-12 + 0.5, 0, 1) * 1.2
    return time, rfout, ready


@pytest.mark.parametrize("spur_dbm", [-80.0, -95.0, -110.0, -130.0])
def test_spur_of_known_power(spur_dbm):
    figures = spur_figures(*run(spur_dbm), S21, STOP, CLOCK, HARMONIC, PERIODS)
    assert figures["spur_out_dbm"] == pytest.approx(spur_dbm, abs=0.01)
    assert figures["s21_db"] == pytest.approx(12.0)
    assert figures["spur_in_dbm"] == pytest.approx(spur_dbm - 12.0, abs=0.01)
    assert figures["ready_ns"] == pytest.approx(READY_AT * 1e9, abs=0.01)


def test_lone_spur_reads_exactly():
    figures = spur_figures(*run(-100.0, others=False), S21, STOP, CLOCK, HARMONIC, PERIODS)
    assert figures["spur_out_dbm"] == pytest.approx(-100.0, abs=0.01)


def test_dbm_of_one_milliwatt():
    assert dbm(np.sqrt(0.1)) == pytest.approx(0.0)


def test_window_of_part_periods_fails():
    with pytest.raises(MeasurementError, match="not a whole number"):
        spur_figures(*run(-95.0), S21, STOP, CLOCK, HARMONIC, PERIODS - 0.5)


def test_harmonic_off_the_clock_fails():
    with pytest.raises(MeasurementError, match="not a whole number"):
        spur_figures(*run(-95.0), S21, STOP, CLOCK, HARMONIC + 0.25, PERIODS)


def test_window_before_ready_fails():
    with pytest.raises(MeasurementError, match="after the window's start"):
        spur_figures(*run(-95.0), S21, STOP, CLOCK, HARMONIC, 16)


def test_ready_never_asserted_fails():
    time, rfout, _ = run(-95.0)
    with pytest.raises(MeasurementError, match="never asserted"):
        spur_figures(time, rfout, np.zeros_like(time), S21, STOP, CLOCK, HARMONIC, PERIODS)


def test_truncated_run_fails():
    time, rfout, ready = run(-95.0)
    keep = time < STOP - 10e-9
    with pytest.raises(MeasurementError, match="truncated"):
        spur_figures(time[keep], rfout[keep], ready[keep], S21, STOP, CLOCK, HARMONIC, PERIODS)


def test_coarse_steps_fail():
    time = np.linspace(0, STOP, 5001)
    ready = np.where(time > READY_AT, 1.2, 0.0)
    with pytest.raises(MeasurementError, match="too coarse"):
        spur_figures(time, np.zeros_like(time), ready, S21, STOP, CLOCK, HARMONIC, PERIODS)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_spur_figures(tmp_path, STOP, CLOCK, HARMONIC, PERIODS)
