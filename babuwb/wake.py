from pathlib import Path

import numpy as np
from scipy.ndimage import median_filter

from babuwb import MeasurementError
from babuwb.raw import read_plot
from babuwb.transient import check_run, check_steps, check_window, first_rise, resample

SAMPLES_PER_PERIOD = 32
MEDIAN_PERIODS = 5
ENVELOPE_PERIODS = MEDIAN_PERIODS + 1  # input span behind one envelope value
SETTLED_WINDOW = 100e-9
SETTLE_BAND_DB = 0.5
TONE_GUARD = 100e6
VECTORS = ["time", "v(rfout)", "v(enable)", "v(ready)"]

# A logic pin that ends below this is taken as never asserted. The supply
# never goes below 1.14 V, so a real high level clears it easily.
LOGIC_HIGH_MIN = 0.5


def logic_edge(time, values, name):
    """First rise through half the final level."""
    high = values[-1]
    if high < LOGIC_HIGH_MIN:
        raise MeasurementError(f"{name} ends at {high:.3g} V, so it is never asserted")
    edge = first_rise(time, values, high / 2)
    if edge is None:
        raise MeasurementError(f"{name} never rises through half its final level")
    return edge


def envelope(grid, values, tone):
    """Tone amplitude by I/Q demodulation over one whole period, then a running median over
    MEDIAN_PERIODS periods, at each window centre."""
    # I/Q OVER ONE PERIOD
    baseband = values * np.exp(-2j * np.pi * tone * grid)
    kernel = np.ones(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    amplitude = 2 * abs(np.convolve(baseband, kernel, mode="valid"))
    centre = grid[:amplitude.size] + (SAMPLES_PER_PERIOD - 1) / (2 * SAMPLES_PER_PERIOD * tone)

    # RUNNING MEDIAN
    # A disturbance shorter than a period (the kick of a switch) moves at most two periods' worth of
    # the one-period means, and by an amount that depends on the tone's phase. The median over five
    # periods drops it, while a monotonic settling passes unchanged.
    width = MEDIAN_PERIODS * SAMPLES_PER_PERIOD + 1
    if amplitude.size < width:
        raise MeasurementError(f"{amplitude.size} samples of envelope, fewer than the median's {width}")
    half = width // 2
    median = median_filter(amplitude, size=width, mode="nearest")[half:amplitude.size - half]
    return centre[half:amplitude.size - half], median


def spur_dbc(values, rate, tone):
    """Power outside the tone's guard band against the tone, Hann window."""
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(values.size) / values.size)
    spectrum = abs(np.fft.rfft(values * window)) ** 2
    frequency = np.fft.rfftfreq(values.size, 1 / rate)
    bin_width = rate / values.size

    # The Hann window spreads DC over the first two bins.
    in_tone = abs(frequency - tone) <= TONE_GUARD
    away = ~in_tone & (frequency >= 2 * bin_width)
    return 10 * np.log10(spectrum[away].sum() / spectrum[in_tone].sum())


def tone_envelope(time, rfout, enable_edge, stop, tone, label="wake run"):
    """The output on a uniform grid from a few tone periods before the enable edge, and its
    envelope in dB against the mean over the settled window."""
    # UNIFORM GRID
    rate = SAMPLES_PER_PERIOD * tone
    start = max(time[0], enable_edge - ENVELOPE_PERIODS / tone)
    count = int(np.floor((stop - start) * rate + 1e-6))
    grid = start + np.arange(count) / rate
    output = resample(time, rfout, grid)

    # ENVELOPE
    centre, amplitude = envelope(grid, output, tone)
    settled = np.mean(amplitude[centre >= stop - SETTLED_WINDOW])
    if not settled > 0:
        raise MeasurementError(f"{label}: no tone at v(rfout) in the settled window")
    with np.errstate(divide="ignore"):
        level_db = 20 * np.log10(amplitude / settled)
    return grid, output, centre, settled, level_db


def last_outside(instants, level_db, edge, band_db=SETTLE_BAND_DB):
    """Time from the edge to the last instant after it at which the level lies outside the band."""
    outside = np.nonzero((instants >= edge) & (abs(level_db) > band_db))[0]
    return instants[outside[-1]] - edge if outside.size else 0.0


def wake_figures(time, rfout, enable, ready, stop, emf, tone, label="wake run"):
    time = np.asarray(time)
    check_run(time, stop, label)

    # EDGES
    enable_edge = logic_edge(time, np.asarray(enable), "v(enable)")
    ready_edge = logic_edge(time, np.asarray(ready), "v(ready)")
    if ready_edge < enable_edge:
        raise MeasurementError(f"v(ready) rises at {ready_edge * 1e9:.6g} ns, before the "
                               f"enable edge at {enable_edge * 1e9:.6g} ns")
    settled_start = stop - SETTLED_WINDOW
    check_window(time, settled_start, stop, label)
    if settled_start < enable_edge:
        raise MeasurementError(f"{label}: settled window starts at {settled_start * 1e9:.6g} ns, "
                               f"before the enable edge at {enable_edge * 1e9:.6g} ns")

    # Steps are checked from the enable edge on only, because the simulator
    # may take long steps while the macro sleeps and no tone is applied.
    check_steps(time, enable_edge, stop, tone, label)
    grid, output, centre, settled, level_db = tone_envelope(time, rfout, enable_edge, stop, tone, label)
    wake = last_outside(centre, level_db, enable_edge)

    # SPECTRUM
    rate = SAMPLES_PER_PERIOD * tone
    tail = output[grid >= settled_start]

    return {
        "tone_gain_db": 20 * np.log10(2 * settled / emf),
        "wake_ns": wake * 1e9,
        "ready_ns": (ready_edge - enable_edge) * 1e9,
        "spur_dbc": spur_dbc(tail, rate, tone),
    }


def read_wake_figures(folder, stop, emf, tone):
    path = Path(folder) / "wake.raw"
    plot = read_plot(path, VECTORS)
    vectors = [plot.vector(name) for name in VECTORS]
    return wake_figures(*vectors, stop=stop, emf=emf, tone=tone, label=str(path))
