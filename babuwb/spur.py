import math
from pathlib import Path

import numpy as np

from babuwb import MeasurementError
from babuwb.raw import read_plot
from babuwb.transient import check_run, check_steps, check_window, resample, tone_amplitude
from babuwb.wake import logic_edge

LOAD = 50.0
SAMPLES_PER_PERIOD = 2048  # of the clock
WHOLE_TOLERANCE = 1e-9
FREQUENCY_TOLERANCE = 1e-6  # relative, of the small-signal point


def whole(count, name):
    """count as an integer, or an error when it is not one."""
    if not abs(count - round(count)) <= WHOLE_TOLERANCE or round(count) < 1:
        raise MeasurementError(f"{name} of {count:g} is not a whole number")
    return round(count)


def dbm(amplitude):
    """Power of a sine of this peak amplitude into the load."""
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def hann_amplitude(grid, values, frequency):
    """Peak amplitude at a frequency that has a whole number of periods on the grid.

    A periodic Hann window keeps every other harmonic of the clock out of the bin, as a plain sum
    over whole periods would, and also keeps out the slow settling of the bias, which a plain sum
    lets through at -110 dBm from a 2 mV drift."""
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(grid.size) / grid.size)
    return tone_amplitude(grid, window * values, frequency) / np.mean(window)


def spur_figures(time, rfout, ready, s21, stop, clock, harmonic, periods, label="spur run"):
    time = np.asarray(time)
    check_run(time, stop, label)
    harmonic = whole(harmonic, "harmonic")
    periods = whole(periods, f"{label}: window of clock periods")
    frequency = harmonic * clock

    # WINDOW
    # The last whole clock periods of the run, all after ready.
    start = stop - periods / clock
    check_window(time, start, stop, label)
    ready_edge = logic_edge(time, np.asarray(ready), "v(ready)")
    if ready_edge > start:
        raise MeasurementError(f"{label}: v(ready) rises at {ready_edge * 1e9:.6g} ns, after the "
                               f"window's start at {start * 1e9:.6g} ns")
    check_steps(time, start, stop, frequency, label)

    # SPUR
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * clock)
    amplitude = hann_amplitude(grid, resample(time, rfout, grid), frequency)
    if not amplitude > 0:
        raise MeasurementError(f"{label}: nothing at {frequency / 1e6:.6g} MHz in v(rfout)")
    s21_db = 20 * math.log10(abs(s21))
    out_dbm = dbm(amplitude)

    return {
        "spur_out_dbm": out_dbm,
        "spur_in_dbm": out_dbm - s21_db,
        "s21_db": s21_db,
        "ready_ns": ready_edge * 1e9,
    }


def read_s21(path, frequency):
    """S21 at one frequency from an ac run with 1 V of EMF behind 50 ohm and a 50 ohm load."""
    plot = read_plot(path, ["frequency", "v(rfout)"])
    points = np.real(plot.vector("frequency"))
    match = np.nonzero(abs(points - frequency) <= FREQUENCY_TOLERANCE * frequency)[0]
    if match.size != 1:
        raise MeasurementError(f"{path}: no single point at {frequency / 1e6:.6g} MHz")
    return 2 * plot.vector("v(rfout)")[match[0]]


def read_spur_figures(folder, stop, clock, harmonic, periods):
    folder = Path(folder)
    s21 = read_s21(folder / "spur_s21.raw", whole(harmonic, "harmonic") * clock)
    path = folder / "spur.raw"
    plot = read_plot(path, ["time", "v(rfout)", "v(ready)"])
    return spur_figures(plot.vector("time"), plot.vector("v(rfout)"), plot.vector("v(ready)"),
                        s21, stop, clock, harmonic, periods, label=str(path))
