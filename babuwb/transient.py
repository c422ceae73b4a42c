import numpy as np
from scipy.interpolate import CubicSpline

from babuwb import MeasurementError

END_TOLERANCE = 1e-9  # relative to the stop time
STEPS_PER_PERIOD = 10  # coarsest raw time step allowed, per period of the highest tone


def check_run(time, stop, label):
    """Fail on a run that is not monotonic or does not end at its stop time."""
    time = np.asarray(time)
    if np.iscomplexobj(time) or time.ndim != 1 or time.size < 2:
        raise MeasurementError(f"{label}: not a real transient")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{label}: time does not increase at every point")
    if time[-1] < stop * (1 - END_TOLERANCE):
        raise MeasurementError(f"{label}: truncated run, it ends at {time[-1] * 1e9:.6g} ns "
                               f"before its stop time of {stop * 1e9:.6g} ns")
    if time[-1] > stop * (1 + END_TOLERANCE):
        raise MeasurementError(f"{label}: run ends at {time[-1] * 1e9:.6g} ns, "
                               f"not at the stop time of {stop * 1e9:.6g} ns")


def check_window(time, start, stop, label):
    if start < time[0] or stop > time[-1] * (1 + END_TOLERANCE) or start >= stop:
        raise MeasurementError(f"{label}: window {start * 1e9:.6g} to {stop * 1e9:.6g} ns "
                               f"lies outside the run")


def check_steps(time, start, stop, highest, label):
    """Fail where the raw points are too sparse to carry the highest tone."""
    inside = time[(time >= start) & (time <= stop)]
    step = np.max(np.diff(inside)) if inside.size > 1 else stop - start
    if step > 1 / (STEPS_PER_PERIOD * highest):
        raise MeasurementError(f"{label}: time step of {step * 1e12:.3g} ps after "
                               f"{start * 1e9:.6g} ns is too coarse for a tone at "
                               f"{highest / 1e9:.6g} GHz")


def resample(time, values, grid):
    """Values on a uniform grid, by a cubic spline through the raw points."""
    first = max(np.searchsorted(time, grid[0], side="right") - 2, 0)
    last = min(np.searchsorted(time, grid[-1], side="left") + 2, time.size)
    return CubicSpline(time[first:last], np.asarray(values)[first:last])(grid)


def first_rise(time, values, level):
    """Time of the first upward crossing of level, or None."""
    values = np.asarray(values)
    above = values >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        return None
    i = rises[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def tone_amplitude(grid, values, frequency):
    """Peak amplitude at one frequency, coherent over the whole grid."""
    return 2 * abs(np.mean(values * np.exp(-2j * np.pi * frequency * grid)))
