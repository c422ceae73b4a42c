import numpy as np

from babuwb import MeasurementError

# Touchstone files from wrs2p carry 7 significant digits.
RELATIVE_TOLERANCE = 1e-6


def _describe(frequency):
    if frequency.size == 0:
        return "an empty sweep"
    return (f"{frequency.size} points from {frequency[0] / 1e9:.6g} "
            f"to {frequency[-1] / 1e9:.6g} GHz")


def check_linear(frequency, start, stop, label):
    """Fail unless the sweep is a uniform grid with both end points."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size >= 2:
        expected = np.linspace(start, stop, frequency.size)
        if np.allclose(frequency, expected, rtol=RELATIVE_TOLERANCE, atol=0):
            return
    raise MeasurementError(f"{label}: {_describe(frequency)}, expected a uniform "
                           f"grid from {start / 1e9:.6g} to {stop / 1e9:.6g} GHz")


def check_decade(frequency, start, stop, per_decade, label):
    """Fail unless the sweep is ngspice's 'dec' grid from start up to stop."""
    frequency = np.asarray(frequency, dtype=float)
    count = int(np.floor(per_decade * np.log10(stop / start) + 1e-9)) + 1
    expected = start * 10 ** (np.arange(count) / per_decade)
    if frequency.size == count and np.allclose(frequency, expected,
                                               rtol=RELATIVE_TOLERANCE, atol=0):
        return
    raise MeasurementError(f"{label}: {_describe(frequency)}, expected {count} points "
                           f"at {per_decade} a decade from {start / 1e9:.6g} GHz "
                           f"up to {stop / 1e9:.6g} GHz")


def places(frequency, source):
    return [f"{value / 1e9:.6g} GHz in {source}" for value in frequency]
