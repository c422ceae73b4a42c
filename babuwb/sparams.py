import warnings
from pathlib import Path

import numpy as np
import skrf

from babuwb import MeasurementError
from babuwb.picks import greatest, least, spread
from babuwb.sweep import check_decade, check_linear, places

Z0 = 50.0
WIDE_START, WIDE_STOP, WIDE_PER_DECADE = 0.1e9, 20e9, 100
BAND_START, BAND_STOP = 3.1e9, 5.0e9
HIGH_START, HIGH_STOP = 20e9, 40e9


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable Touchstone file ({error})") from error
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if not np.allclose(network.z0, Z0):
        raise MeasurementError(f"{path}: reference impedance is not {Z0:g} ohm")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    return network


def rollet(s):
    """Rollet k and |Delta| at each frequency of an array of 2x2 S matrices."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs(values))


def sparam_figures(wide, band, wide_name="wide.s2p", band_name="band.s2p", edges=(BAND_START, BAND_STOP)):
    check_decade(wide.f, WIDE_START, WIDE_STOP, WIDE_PER_DECADE, wide_name)
    check_linear(band.f, *edges, band_name)

    band_places = places(band.f, band_name)
    s21 = db(band.s[:, 1, 0])
    s11 = db(band.s[:, 0, 0])

    k_wide, delta_wide = rollet(wide.s)
    k_band, delta_band = rollet(band.s)
    both_places = places(wide.f, wide_name) + band_places
    k = np.concatenate([k_wide, k_band])
    delta = np.concatenate([delta_wide, delta_band])

    return {
        "s21_min_db": least(s21, band_places),
        "s11_max_db": greatest(s11, band_places),
        "flatness_db": spread(s21, band_places),
        "k_min": least(k, both_places),
        "delta_max": greatest(delta, both_places),
    }


def stability_figures(wide, high, wide_name="wide.s2p", high_name="high.s2p"):
    check_decade(wide.f, WIDE_START, WIDE_STOP, WIDE_PER_DECADE, wide_name)
    check_linear(high.f, HIGH_START, HIGH_STOP, high_name)

    frequency = np.concatenate([wide.f, high.f])
    where = places(wide.f, wide_name) + places(high.f, high_name)
    k, delta = rollet(np.concatenate([wide.s, high.s]))
    k_min = least(k, where)

    return {
        "k_min": k_min,
        "k_min_ghz": frequency[where.index(k_min.where)] / 1e9,
        "delta_max": greatest(delta, where),
    }


def read_sparam_figures(folder, edges=(BAND_START, BAND_STOP)):
    folder = Path(folder)
    wide = read_touchstone(folder / "wide.s2p")
    band = read_touchstone(folder / "band.s2p")
    return sparam_figures(wide, band, str(folder / "wide.s2p"), str(folder / "band.s2p"), edges)


def read_stability_figures(folder):
    folder = Path(folder)
    wide = read_touchstone(folder / "wide.s2p")
    high = read_touchstone(folder / "high.s2p")
    return stability_figures(wide, high, str(folder / "wide.s2p"), str(folder / "high.s2p"))
