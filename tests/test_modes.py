import contextlib
import io
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from babuwb import MeasurementError
from babuwb.modes import band_figures, main, mode_figures

CASES = Path(__file__).resolve().parent / "cases"

STOP = 340e-9
TONE = 4e9
EMF = 0.02
CLOCK = 62.4e6
ENABLE_AT = 20e-9
READY_AT = 100e-9
DROP_AT = 150e-9
RELEASE_AT = 155e-9
READY_BACK_AT = 230e-9
LOGIC_DELAY = 0.3e-9
TAU = 10e-9
DIP = 0.1  # tone scale while the pin is low
SETTLED = 0.01  # V, half the EMF, so the tone gain is 0 dB

INSIDE_BELOW = 10 ** (-0.5 / 20)
INSIDE_ABOVE = 10 ** (0.5 / 20)
FROM_DIP = TAU * np.log((1 - DIP) / (1 - INSIDE_BELOW))


def time_grid(seed=2):
    steps = np.random.default_rng(seed).uniform(2e-12, 6e-12, int(STOP / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < STOP], STOP)


def pulses(time, *edges):
    """A 1.2 V pin that toggles at each edge, from low, with 100 ps edges."""
    level = np.zeros_like(time)
    for index, at in enumerate(edges):
        step = np.clip((time - at) / 100e-12 + 0.5, 0, 1)
        level += step if index % 2 == 0 else -step
    return 1.2 * level


def rising(since):
    return 1 - (1 - DIP) * np.exp(-since / TAU)


def falling(since):
    return 1 + np.exp(-since / TAU)


def run(shape=rising, before=1.0):
    """Tone scale: before until the drop, DIP while the pin is low, shape after the release."""
    time = time_grid()
    scale = np.where(time < DROP_AT, before, DIP)
    after = time >= RELEASE_AT
    scale[after] = shape(time[after] - RELEASE_AT)
    tone = np.sin(2 * np.pi * TONE * (time - ENABLE_AT))
    rfout = np.where(time >= ENABLE_AT, SETTLED * scale * tone, 0.0)
    enable = pulses(time, ENABLE_AT, DROP_AT, RELEASE_AT)
    ready = pulses(time, READY_AT, DROP_AT + LOGIC_DELAY, READY_BACK_AT)
    precharge = pulses(time, ENABLE_AT + LOGIC_DELAY, READY_AT, RELEASE_AT + LOGIC_DELAY,
                       READY_BACK_AT)
    return time, rfout, enable, ready, precharge


def figures(time, rfout, pin, ready, precharge, stop=STOP):
    return mode_figures(time, rfout, pin, ready, precharge, stop=stop, emf=EMF, tone=TONE,
                        clock=CLOCK)


# KNOWN ANSWERS

def test_logic_edges_from_the_drop_and_the_release():
    result = figures(*run())
    assert result["ready_off_ns"] == pytest.approx(LOGIC_DELAY * 1e9, abs=0.01)
    assert result["precharge_on_ns"] == pytest.approx(LOGIC_DELAY * 1e9, abs=0.01)
    assert result["precharge_off_ns"] == pytest.approx((READY_BACK_AT - RELEASE_AT) * 1e9, abs=0.01)
    assert result["ready_ns"] == pytest.approx((READY_BACK_AT - RELEASE_AT) * 1e9, abs=0.01)
    assert result["ready_periods"] == pytest.approx((READY_BACK_AT - RELEASE_AT) * CLOCK, abs=1e-3)


def test_recovery_from_below():
    result = figures(*run(rising))
    assert result["recovery_ns"] == pytest.approx(FROM_DIP * 1e9, abs=0.05)
    assert result["entry_ns"] == pytest.approx(FROM_DIP * 1e9, abs=0.05)
    assert result["lowest_db"] == pytest.approx(20 * np.log10(DIP), abs=0.01)
    assert result["level_before_db"] == pytest.approx(0.0, abs=0.01)
    assert result["tone_gain_db"] == pytest.approx(0.0, abs=0.01)


def test_dip_at_the_end_of_the_precharge():
    # Tone 0.8 of settled from 2 ns before ready returns to 1 ns after it.
    notch_end = READY_BACK_AT + 1e-9

    def notched(since):
        at = since + RELEASE_AT
        return np.where((at >= READY_BACK_AT - 2e-9) & (at < notch_end), 0.8, rising(since))

    result = figures(*run(notched))
    box = 1 / TONE  # the I/Q mean's span; the median leaves a monotonic edge in place
    expected = notch_end + box / 2 - box * (1 - INSIDE_BELOW) / 0.2 - RELEASE_AT
    assert result["entry_ns"] == pytest.approx(FROM_DIP * 1e9, abs=0.05)
    assert result["recovery_ns"] == pytest.approx(expected * 1e9, abs=0.05)


def test_recovery_from_above():
    result = figures(*run(falling))
    assert result["recovery_ns"] == pytest.approx(TAU * np.log(1 / (INSIDE_ABOVE - 1)) * 1e9,
                                                  abs=0.05)


def test_recovery_counts_from_the_release_not_from_ready():
    # A 2 ns rise after ready, so the tail is gone before the settled window.
    fast = 2e-9
    precharge = READY_BACK_AT - RELEASE_AT

    def held_until_ready(since):
        after = np.clip(since - precharge, 0, None)
        return np.where(since < precharge, DIP, 1 - (1 - DIP) * np.exp(-after / fast))

    result = figures(*run(held_until_ready))
    expected = precharge + fast * np.log((1 - DIP) / (1 - INSIDE_BELOW))
    assert result["recovery_ns"] == pytest.approx(expected * 1e9, abs=0.05)


def test_level_before_the_drop_against_the_settled_tone():
    result = figures(*run(before=1.2))
    assert result["level_before_db"] == pytest.approx(20 * np.log10(1.2), abs=0.01)


def test_tone_gain_follows_the_amplitude():
    time, rfout, enable, ready, precharge = run()
    result = figures(time, 2 * rfout, enable, ready, precharge)
    assert result["tone_gain_db"] == pytest.approx(20 * np.log10(2), abs=0.01)


# SWAPPED AND MISSING EDGES

def test_swapped_pin_and_ready_fails():
    time, rfout, enable, ready, precharge = run()
    with pytest.raises(MeasurementError, match="v\\(ready\\) is low when"):
        figures(time, rfout, ready, enable, precharge)


def test_ready_back_before_the_release_fails():
    time, rfout, enable, ready, precharge = run()
    early = pulses(time, READY_AT, DROP_AT + LOGIC_DELAY, DROP_AT + 2e-9)
    with pytest.raises(MeasurementError, match="before v\\(enable\\) is released"):
        figures(time, rfout, enable, early, precharge)


def test_ready_held_through_the_drop_fails():
    time, rfout, enable, ready, precharge = run()
    with pytest.raises(MeasurementError, match="v\\(ready\\) never falls"):
        figures(time, rfout, enable, pulses(time, READY_AT), precharge)


def test_no_precharge_after_the_release_fails():
    time, rfout, enable, ready, precharge = run()
    first_only = pulses(time, ENABLE_AT + LOGIC_DELAY, READY_AT)
    with pytest.raises(MeasurementError, match="v\\(precharge\\) never rises"):
        figures(time, rfout, enable, ready, first_only)


def test_pin_never_released_fails():
    time, rfout, enable, ready, precharge = run()
    with pytest.raises(MeasurementError, match="never released"):
        figures(time, rfout, pulses(time, ENABLE_AT, DROP_AT), ready, precharge)


def test_pin_that_never_drops_fails():
    time, rfout, enable, ready, precharge = run()
    with pytest.raises(MeasurementError, match="never falls"):
        figures(time, rfout, pulses(time, ENABLE_AT), ready, precharge)


# RUN AND WINDOW

def test_truncated_run_fails():
    time, rfout, enable, ready, precharge = run()
    keep = time <= 250e-9
    with pytest.raises(MeasurementError, match="truncated"):
        figures(time[keep], rfout[keep], enable[keep], ready[keep], precharge[keep])


def test_settled_window_before_the_release_fails():
    time, rfout, enable, ready, precharge = run()
    keep = time <= 240e-9
    with pytest.raises(MeasurementError, match="settled window"):
        figures(time[keep], rfout[keep], enable[keep], ready[keep], precharge[keep],
                stop=time[keep][-1])


def test_coarse_time_step_fails():
    time, rfout, enable, ready, precharge = run()
    with pytest.raises(MeasurementError, match="too coarse"):
        figures(time[::10], rfout[::10], enable[::10], ready[::10], precharge[::10],
                stop=time[::10][-1])


# FILES

OPTIONS = ["--stop", "340e-9", "--emf", "0.02", "--tone", "4e9", "--clock", "62.4e6"]


def command(*args):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = main([str(arg) for arg in args])
    return returncode, stdout.getvalue(), stderr.getvalue()


def fails(*args, match):
    returncode, stdout, stderr = command(*args)
    assert returncode != 0
    assert stdout == ""
    assert match in stderr, stderr


@pytest.fixture(scope="module")
def attenuator_rewake(tmp_path_factory):
    folder = tmp_path_factory.mktemp("attenuator_rewake")
    result = subprocess.run(["ngspice", "-b", str(CASES / "attenuator_rewake.sp")], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_attenuator_rewake_file(attenuator_rewake):
    returncode, stdout, stderr = command("rewake", attenuator_rewake, *OPTIONS)
    assert returncode == 0, stderr
    result = {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}

    # Series 24 ohm and shunt 51 ohm between 50 ohm ports; the scale ramps from 0.1 to 1 in 40 ns.
    load = 51 * 50 / 101
    assert result["tone_gain_db"] == pytest.approx(20 * np.log10(2 * load / (74 + load)), abs=0.01)
    assert result["recovery_ns"] == pytest.approx(40 * (INSIDE_BELOW - 0.1) / 0.9, abs=0.05)
    assert result["lowest_db"] == pytest.approx(-20.0, abs=0.01)
    assert result["ready_ns"] == pytest.approx(75.0, abs=0.01)
    assert result["ready_periods"] == pytest.approx(75e-9 * CLOCK, abs=1e-3)
    assert result["ready_off_ns"] == pytest.approx(0.3, abs=0.01)
    assert result["precharge_on_ns"] == pytest.approx(0.3, abs=0.01)


def test_truncated_file_fails(attenuator_rewake, tmp_path):
    # A well-formed file that holds the first half of the run, as a transient stopped early writes it.
    header, binary, values = (attenuator_rewake / "rewake.raw").read_bytes().partition(b"Binary:\n")
    points = int(re.search(rb"No\. Points: *(\d+)", header).group(1))
    header = re.sub(rb"No\. Points: *\d+", b"No. Points: %d" % (points // 2), header)
    (tmp_path / "rewake.raw").write_bytes(header + binary + values[:points // 2 * 5 * 8])
    fails("rewake", tmp_path, *OPTIONS, match="truncated run, it ends at")


def test_binary_file_cut_short_fails(attenuator_rewake, tmp_path):
    data = (attenuator_rewake / "rewake.raw").read_bytes()
    (tmp_path / "rewake.raw").write_bytes(data[:-8])
    fails("rewake", tmp_path, *OPTIONS, match="binary section holds")


def test_reset_case_needs_its_own_pin(attenuator_rewake, tmp_path):
    shutil.copy(attenuator_rewake / "rewake.raw", tmp_path / "reset.raw")
    fails("reset", tmp_path, *OPTIONS, match="v(rst_n)")


def test_missing_file_fails(tmp_path):
    fails("reset", tmp_path, *OPTIONS, match="reset.raw: no such file")


# BAND CHANGE

BAND_AT = 150e-9
BAND_TONE = 8e9
BEFORE_SCALE = 0.5  # tone scale in the old setting, 6.02 dB under the settled level


def band_run(shape=rising, downward=False):
    time = time_grid()
    scale = np.full_like(time, BEFORE_SCALE)
    after = time >= BAND_AT
    scale[after] = shape(time[after] - BAND_AT)
    rfout = np.where(time >= ENABLE_AT, SETTLED * scale * np.sin(2 * np.pi * BAND_TONE * time), 0.0)
    band = pulses(time, BAND_AT)
    if downward:
        band = 1.2 - band
    ready = pulses(time, READY_AT)
    return time, rfout, band, ready


def band_result(time, rfout, band, ready, stop=STOP):
    return band_figures(time, rfout, band, ready, stop=stop, emf=EMF, tone=BAND_TONE)


def test_band_recovery_from_the_band_edge():
    result = band_result(*band_run(shape=lambda since: 1 - 0.5 * np.exp(-since / TAU)))
    assert result["recovery_ns"] == pytest.approx(TAU * np.log(0.5 / (1 - INSIDE_BELOW)) * 1e9, abs=0.3)
    assert result["level_before_db"] == pytest.approx(20 * np.log10(BEFORE_SCALE), abs=0.05)
    assert result["tone_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["rising"] == 1.0


def test_band_change_either_way():
    shape = lambda since: 1 + np.exp(-since / TAU)
    up = band_result(*band_run(shape=shape))
    down = band_result(*band_run(shape=shape, downward=True))
    assert down["rising"] == 0.0
    assert down["recovery_ns"] == pytest.approx(up["recovery_ns"], abs=0.05)
    assert up["recovery_ns"] == pytest.approx(TAU * np.log(1 / (INSIDE_ABOVE - 1)) * 1e9, abs=0.3)


def test_band_pin_that_never_changes_fails():
    time, rfout, band, ready = band_run()
    with pytest.raises(MeasurementError, match="never changes"):
        band_result(time, rfout, np.zeros_like(band), ready)


def test_band_change_before_ready_fails():
    time, rfout, band, ready = band_run()
    with pytest.raises(MeasurementError, match="v\\(ready\\) is low"):
        band_result(time, rfout, band, pulses(time, BAND_AT + 10e-9))


def test_band_run_cut_short_fails():
    time, rfout, band, ready = band_run()
    keep = time < 300e-9
    with pytest.raises(MeasurementError, match="truncated"):
        band_result(time[keep], rfout[keep], band[keep], ready[keep])


def test_band_case_without_its_raw_file_fails(tmp_path, capsys):
    assert main(["band", str(tmp_path), "--stop", "340e-9", "--emf", "0.02", "--tone", "8e9"]) == 1
    assert "band_change.raw" in capsys.readouterr().err
