from pathlib import Path

import numpy as np

from babuwb.picks import greatest
from babuwb.raw import read_plot
from babuwb.sweep import check_linear, places

BOLTZMANN = 1.380649e-23  # J/K, exact in the SI
T0 = 290.0
RS = 50.0
BAND_START, BAND_STOP = 3.1e9, 5.0e9


def noise_figure_db(inoise, rs=RS):
    """NF from the input-referred noise density (V/sqrt(Hz)) of a noiseless-source bench."""
    factor = 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * rs)
    return 10 * np.log10(factor)


def noise_figures(frequency, inoise, source="noise sweep", edges=(BAND_START, BAND_STOP)):
    frequency = np.real(frequency)
    check_linear(frequency, *edges, source)
    return {"nf_max_db": greatest(noise_figure_db(np.real(inoise)), places(frequency, source))}


def read_noise_figures(folder, edges=(BAND_START, BAND_STOP)):
    path = Path(folder) / "noise.raw"
    plot = read_plot(path, ["frequency", "inoise_spectrum"])
    return noise_figures(plot.vector("frequency"), plot.vector("inoise_spectrum"), str(path), edges)
