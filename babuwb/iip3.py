import math
from pathlib import Path

import numpy as np

from babuwb import MeasurementError
from babuwb.raw import read_plot
from babuwb.transient import check_run, check_steps, check_window, resample, tone_amplitude

SAMPLES_PER_CYCLE = 32  # of the highest product


def common_period(f1, f2):
    """Shortest window that holds a whole number of cycles of every mixing product."""
    low, high = round(f1), round(f2)
    if low <= 0 or high <= 0 or low == high:
        raise MeasurementError(f"tones at {f1:g} and {f2:g} Hz are not two distinct tones")
    return 1 / math.gcd(low, high)


def iip3_figures(time, rfout, stop, pin, f1, f2, label="two-tone run"):
    time = np.asarray(time)
    check_run(time, stop, label)

    # WINDOW
    # Tones at 3.95 and 4.05 GHz repeat every 20 ns, not every 10 ns. Over an odd
    # number of 10 ns periods the even-order products leak into the tones, so
    # the window is a whole number of the common period within the run's
    # second half.
    period = common_period(f1, f2)
    periods = int(np.floor((stop - time[0]) / 2 / period + 1e-9))
    if periods < 1:
        raise MeasurementError(f"{label}: second half of the run holds no whole "
                               f"{period * 1e9:.6g} ns period of the two tones")
    start = stop - periods * period
    check_window(time, start, stop, label)

    # TONES
    products = (2 * f1 - f2, 2 * f2 - f1)
    highest = max(f1, f2, *products)
    samples = math.ceil(SAMPLES_PER_CYCLE * highest * period)
    grid = start + np.arange(periods * samples) * (period / samples)
    check_steps(time, start, stop, highest, label)
    output = resample(time, rfout, grid)
    fundamental = np.mean([tone_amplitude(grid, output, f) for f in (f1, f2)])
    im3 = np.mean([tone_amplitude(grid, output, f) for f in products])
    if not im3 > 0:
        raise MeasurementError(f"{label}: no third-order product at v(rfout)")

    return {"iip3_dbm": pin + 10 * np.log10(fundamental / im3)}


def read_iip3_figures(folder, stop, pin, f1, f2):
    path = Path(folder) / "iip3.raw"
    plot = read_plot(path, ["time", "v(rfout)"])
    return iip3_figures(plot.vector("time"), plot.vector("v(rfout)"), stop, pin, f1, f2,
                        label=str(path))
