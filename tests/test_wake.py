import numpy as np
import pytest

from babuwb import MeasurementError
from babuwb.wake import wake_figures

STOP = 400e-9
TONE = 4e9
EMF = 0.02
ENABLE_AT = 30e-9
READY_AT = 100e-9
TAU = 20e-9
SETTLED = 0.01  # V, half the EMF, so the tone gain is 0 dB

INSIDE_BELOW = 10 ** (-0.5 / 20)
INSIDE_ABOVE = 10 ** (0.5 / 20)


def time_grid(seed=1):
    steps = np.random.default_rng(seed).uniform(2e-12, 6e-12, int(STOP / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < STOP], STOP)


def logic(time, at):
    """A 1.2 V pin with a 100 ps edge centred on at."""
    return np.clip((time - at) / 100e-12 + 0.5, 0, 1) * 1.2


def run(shape, spur=0.0, delay=0.0, kick=None, frequency=TONE):
    """The tone delayed by delay from the enable edge; kick(time) adds a baseband disturbance."""
    time = time_grid()
    since = np.clip(time - ENABLE_AT, 0, None)
    amplitude = SETTLED * shape(since)
    tone = np.sin(2 * np.pi * frequency * (since - delay)) + spur * np.sin(2 * np.pi * 6.1e9 * time)
    rfout = np.where(time >= ENABLE_AT, amplitude * tone, 0.0)
    if kick is not None:
        rfout = rfout + kick(time)
    return time, rfout, logic(time, ENABLE_AT), logic(time, READY_AT)


def rising(since):
    return 1 - np.exp(-since / TAU)


def falling(since):
    return 1 + 2 * np.exp(-since / TAU)


# A short step at the release, 80 ns after the enable edge, long after rising() is settled
RELEASE = 80e-9
STEP = 200e-12  # shorter than the 250 ps period
PHASES = [0.0, 62.5e-12, 125e-12, 187.5e-12]  # tone delays, a quarter period apart


def in_step(since, length=STEP):
    return (since >= RELEASE) & (since < RELEASE + length)


def notched(since):
    return np.where(in_step(since), 0.0, rising(since))


def kicked(time):
    """A 20 mV baseband pulse, twice the settled tone."""
    return np.where(in_step(time - ENABLE_AT), 2 * SETTLED, 0.0)


def figures(time, rfout, enable, ready, stop=STOP, tone=TONE):
    return wake_figures(time, rfout, enable, ready, stop=stop, emf=EMF, tone=tone)


# KNOWN ANSWERS

def test_envelope_settling_from_below():
    result = figures(*run(rising))
    assert result["wake_ns"] == pytest.approx(-TAU * np.log(1 - INSIDE_BELOW) * 1e9, abs=0.05)
    assert result["tone_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["ready_ns"] == pytest.approx((READY_AT - ENABLE_AT) * 1e9, abs=0.01)


def test_envelope_settling_from_above():
    result = figures(*run(falling))
    assert result["wake_ns"] == pytest.approx(TAU * np.log(2 / (INSIDE_ABOVE - 1)) * 1e9, abs=0.05)
    assert result["tone_gain_db"] == pytest.approx(0.0, abs=0.01)


def test_envelope_already_settled_at_the_edge():
    result = figures(*run(lambda since: np.ones_like(since)))
    assert result["wake_ns"] < 1.0


@pytest.mark.parametrize("delay", PHASES)
def test_tone_notch_shorter_than_a_period_is_dropped(delay):
    result = figures(*run(notched, delay=delay))
    assert result["wake_ns"] == pytest.approx(-TAU * np.log(1 - INSIDE_BELOW) * 1e9, abs=0.05)


@pytest.mark.parametrize("delay", PHASES)
def test_baseband_kick_shorter_than_a_period_is_dropped(delay):
    result = figures(*run(rising, delay=delay, kick=kicked))
    assert result["wake_ns"] == pytest.approx(-TAU * np.log(1 - INSIDE_BELOW) * 1e9, abs=0.05)


def test_dip_of_a_few_periods_is_kept():
    # 2 ns at 0.8 of the settled tone: the envelope is back inside the band where the dip ends.
    def dipped(since):
        return np.where(in_step(since, 2e-9), 0.8, rising(since))

    for delay in PHASES:
        result = figures(*run(dipped, delay=delay))
        assert result["wake_ns"] == pytest.approx((RELEASE + 2e-9) * 1e9, abs=0.2)


# The high setting's bench runs its tone at 8 GHz, where the 200 ps kick spans 1.6 periods.
@pytest.mark.parametrize("delay", [0.0, 31.25e-12, 62.5e-12, 93.75e-12])
def test_high_setting_tone_settles_and_drops_the_kick(delay):
    result = figures(*run(rising, delay=delay, kick=kicked, frequency=8e9), tone=8e9)
    assert result["wake_ns"] == pytest.approx(-TAU * np.log(1 - INSIDE_BELOW) * 1e9, abs=0.05)
    assert result["tone_gain_db"] == pytest.approx(0.0, abs=0.01)


def test_tone_gain_follows_the_amplitude():
    time, rfout, enable, ready = run(rising)
    assert figures(time, 2 * rfout, enable, ready)["tone_gain_db"] == pytest.approx(
        20 * np.log10(2), abs=0.01)


def test_spur_against_the_tone():
    result = figures(*run(lambda since: np.ones_like(since), spur=0.01))
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures(*run(rising))["spur_dbc"] < -100


# SWAPPED OR MISSING EDGES

def test_swapped_enable_and_ready_fails():
    time, rfout, enable, ready = run(rising)
    with pytest.raises(MeasurementError, match="before the enable edge"):
        figures(time, rfout, ready, enable)


def test_enable_that_never_rises_fails():
    time, rfout, enable, ready = run(rising)
    with pytest.raises(MeasurementError, match="v\\(enable\\)"):
        figures(time, rfout, np.zeros_like(time), ready)


def test_enable_held_low_with_noise_fails():
    time, rfout, enable, ready = run(rising)
    noise = 1e-6 * np.random.default_rng(3).standard_normal(time.size)
    with pytest.raises(MeasurementError, match="v\\(enable\\) ends at"):
        figures(time, rfout, noise, ready)


def test_ready_that_never_rises_fails():
    time, rfout, enable, ready = run(rising)
    with pytest.raises(MeasurementError, match="v\\(ready\\)"):
        figures(time, rfout, enable, np.zeros_like(time))


def test_enable_that_falls_at_the_end_fails():
    time, rfout, enable, ready = run(rising)
    with pytest.raises(MeasurementError, match="v\\(enable\\)"):
        figures(time, rfout, np.where(time > 390e-9, 0.0, enable), ready)


# RUN AND WINDOW

def test_truncated_run_fails():
    time, rfout, enable, ready = run(rising)
    keep = time <= 250e-9
    with pytest.raises(MeasurementError, match="truncated"):
        figures(time[keep], rfout[keep], enable[keep], ready[keep])


def test_settled_window_before_the_enable_edge_fails():
    time, rfout, enable, ready = run(rising)
    keep = time <= 120e-9
    with pytest.raises(MeasurementError, match="settled window"):
        figures(time[keep], rfout[keep], enable[keep], ready[keep], stop=time[keep][-1])


def test_coarse_steps_before_the_enable_edge_are_taken():
    time, rfout, enable, ready = run(rising)
    keep = (time >= ENABLE_AT) | (np.arange(time.size) % 200 == 0)
    result = figures(time[keep], rfout[keep], enable[keep], ready[keep])
    assert result["wake_ns"] == pytest.approx(-TAU * np.log(1 - INSIDE_BELOW) * 1e9, abs=0.05)


def test_coarse_time_step_fails():
    time, rfout, enable, ready = run(rising)
    with pytest.raises(MeasurementError, match="too coarse"):
        figures(time[::10], rfout[::10], enable[::10], ready[::10], stop=time[::10][-1])
