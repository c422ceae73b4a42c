from dataclasses import dataclass

import numpy as np

from babuwb import MeasurementError


@dataclass(frozen=True)
class Pick:
    value: float
    where: str


def _checked(values, where):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or values.size != len(where):
        raise MeasurementError(f"{values.size} values for {len(where)} places")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"a value at {where[int(np.argmin(np.isfinite(values)))]} "
                               f"is not finite")
    return values


def least(values, where):
    """Worst case of a figure with a lower limit."""
    values = _checked(values, where)
    index = int(np.argmin(values))
    return Pick(float(values[index]), where[index])


def greatest(values, where):
    """Worst case of a figure with an upper limit."""
    values = _checked(values, where)
    index = int(np.argmax(values))
    return Pick(float(values[index]), where[index])


def spread(values, where):
    """Greatest minus least, as for gain flatness."""
    low, high = least(values, where), greatest(values, where)
    return Pick(high.value - low.value, f"{high.where} against {low.where}")
