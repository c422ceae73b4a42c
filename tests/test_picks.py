import numpy as np
import pytest
import skrf

from babuwb import MeasurementError
from babuwb.noise import noise_figure_db, noise_figures
from babuwb.picks import greatest, least, spread
from babuwb.sparams import sparam_figures, stability_figures

WIDE = 1e8 * 10 ** (np.arange(231) / 100)
BAND = np.linspace(3.1e9, 5.0e9, 20)
HIGH = np.linspace(20e9, 40e9, 201)
HIGH_SETTING_EDGES = (6.0e9, 10.6e9)
HIGH_SETTING = np.linspace(*HIGH_SETTING_EDGES, 96)
ORDERS = ["rising", "falling"]


def ramp(low, high, count, order):
    values = np.linspace(low, high, count)
    return values if order == "rising" else values[::-1]


def network(frequency, s11=0.1, s21=3.0, s12=0.05, s22=0.2):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=frequency, s=s, f_unit="Hz", z0=50)


def rollet_by_hand(s11, s21, s12, s22):
    delta = abs(s11 * s22 - s12 * s21)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * abs(s12 * s21)), delta


def end_of(order, source):
    frequency = BAND if source == "band" else WIDE
    return frequency[-1] if order == "rising" else frequency[0]


# PLAIN PICKS

@pytest.mark.parametrize("values, low, high", [([1.0, 3.0], 0, 1), ([3.0, 1.0], 1, 0)])
def test_least_and_greatest_both_orders(values, low, high):
    where = ["first", "second"]
    assert least(values, where).value == min(values)
    assert least(values, where).where == where[low]
    assert greatest(values, where).value == max(values)
    assert greatest(values, where).where == where[high]
    assert spread(values, where).value == 2.0


def test_pick_refuses_nan_and_empty():
    with pytest.raises(MeasurementError):
        least([1.0, float("nan")], ["a", "b"])
    with pytest.raises(MeasurementError):
        greatest([], [])


# S-PARAMETER PICKS

@pytest.mark.parametrize("order", ORDERS)
def test_s21_min_and_flatness(order):
    gain = ramp(2.0, 4.0, BAND.size, order)
    figures = sparam_figures(network(WIDE), network(BAND, s21=gain))
    low = BAND[-1] if order == "falling" else BAND[0]
    assert figures["s21_min_db"].value == pytest.approx(20 * np.log10(2.0))
    assert figures["s21_min_db"].where.startswith(f"{low / 1e9:.6g} GHz")
    assert figures["flatness_db"].value == pytest.approx(20 * np.log10(2.0))


@pytest.mark.parametrize("order", ORDERS)
def test_s11_max(order):
    match = ramp(0.1, 0.4, BAND.size, order)
    figures = sparam_figures(network(WIDE), network(BAND, s11=match))
    assert figures["s11_max_db"].value == pytest.approx(20 * np.log10(0.4))
    assert figures["s11_max_db"].where.startswith(f"{end_of(order, 'band') / 1e9:.6g} GHz")


# STABILITY PICKS TO 40 GHZ

def gain_peak(frequency, centre):
    return 5.0 / (1 + ((frequency - centre) / 1e9) ** 2)


@pytest.mark.parametrize("centre, source", [(1e9, "wide"), (28.8e9, "high")])
def test_stability_finds_the_dip_and_its_frequency(centre, source):
    # With matched ports k = (1 + x^2) / 2x for x = |S12 S21|, so the gain peak of 5 against
    # S12 of 0.1 gives k of 1.25 and |Delta| of 0.5 at its centre.
    wide = network(WIDE, s11=0, s22=0, s12=0.1, s21=gain_peak(WIDE, centre))
    high = network(HIGH, s11=0, s22=0, s12=0.1, s21=gain_peak(HIGH, centre))
    figures = stability_figures(wide, high)
    assert figures["k_min"].value == pytest.approx(1.25)
    assert figures["k_min_ghz"] == pytest.approx(centre / 1e9)
    assert figures["k_min"].where == f"{centre / 1e9:.6g} GHz in {source}.s2p"
    assert figures["delta_max"].value == pytest.approx(0.5)
    assert figures["delta_max"].where == figures["k_min"].where


# Each pick's second sweep: the band of the locked rows, or 20 to 40 GHz of the stability rows
PICKS = {"sparams": (sparam_figures, BAND, "band"), "stability": (stability_figures, HIGH, "high")}


@pytest.mark.parametrize("pick, source", [("sparams", "wide"), ("sparams", "band"),
                                          ("stability", "wide"), ("stability", "high")])
@pytest.mark.parametrize("order", ORDERS)
def test_k_min_and_delta_max(order, pick, source):
    function, second, name = PICKS[pick]
    frequency = WIDE if source == "wide" else second
    feedback = ramp(0.02, 0.2, frequency.size, order)
    varied = network(frequency, s12=feedback)
    first, other = (varied, network(second)) if source == "wide" else (network(WIDE), varied)
    figures = function(first, other)

    k, delta = rollet_by_hand(0.1, 3.0, feedback, 0.2)
    end = frequency[-1] if order == "rising" else frequency[0]
    place = f"{end / 1e9:.6g} GHz in {source}.s2p"
    assert figures["k_min"].value == pytest.approx(k.min())
    assert figures["delta_max"].value == pytest.approx(delta.max())
    assert figures["k_min"].where == place
    assert figures["delta_max"].where == place
    if pick == "stability":
        assert figures["k_min_ghz"] == pytest.approx(end / 1e9)


def test_stability_refuses_a_sweep_that_stops_short():
    with pytest.raises(MeasurementError, match="20 to 40 GHz"):
        stability_figures(network(WIDE), network(HIGH[:-20]))


# NOISE PICK

@pytest.mark.parametrize("order", ORDERS)
def test_nf_max(order):
    inoise = ramp(0.5e-9, 1.5e-9, BAND.size, order)
    pick = noise_figures(BAND, inoise)["nf_max_db"]
    assert pick.value == pytest.approx(noise_figure_db(1.5e-9))
    assert pick.where.startswith(f"{end_of(order, 'band') / 1e9:.6g} GHz")


# HIGH SETTING PICKS

def edge_of(order, end):
    """The high setting's edge at which a ramp in this order has its low or its high end."""
    at_start = (order == "rising") == (end == "low")
    return HIGH_SETTING[0] if at_start else HIGH_SETTING[-1]


@pytest.mark.parametrize("order", ORDERS)
def test_high_setting_s21_min_and_s11_max(order):
    gain = ramp(2.0, 4.0, HIGH_SETTING.size, order)
    match = ramp(0.1, 0.4, HIGH_SETTING.size, order)
    band = network(HIGH_SETTING, s21=gain, s11=match)
    figures = sparam_figures(network(WIDE), band, edges=HIGH_SETTING_EDGES)
    assert figures["s21_min_db"].value == pytest.approx(20 * np.log10(2.0))
    assert figures["s21_min_db"].where == f"{edge_of(order, 'low') / 1e9:.6g} GHz in band.s2p"
    assert figures["s11_max_db"].value == pytest.approx(20 * np.log10(0.4))
    assert figures["s11_max_db"].where == f"{edge_of(order, 'high') / 1e9:.6g} GHz in band.s2p"
    assert figures["flatness_db"].value == pytest.approx(20 * np.log10(2.0))


@pytest.mark.parametrize("order", ORDERS)
def test_high_setting_k_min_and_delta_max(order):
    feedback = ramp(0.02, 0.2, HIGH_SETTING.size, order)
    figures = sparam_figures(network(WIDE), network(HIGH_SETTING, s12=feedback), edges=HIGH_SETTING_EDGES)
    k, delta = rollet_by_hand(0.1, 3.0, feedback, 0.2)
    place = f"{edge_of(order, 'high') / 1e9:.6g} GHz in band.s2p"
    assert figures["k_min"].value == pytest.approx(k.min())
    assert figures["delta_max"].value == pytest.approx(delta.max())
    assert figures["k_min"].where == place
    assert figures["delta_max"].where == place


@pytest.mark.parametrize("order", ORDERS)
def test_high_setting_nf_max(order):
    inoise = ramp(0.5e-9, 1.5e-9, HIGH_SETTING.size, order)
    pick = noise_figures(HIGH_SETTING, inoise, edges=HIGH_SETTING_EDGES)["nf_max_db"]
    assert pick.value == pytest.approx(noise_figure_db(1.5e-9))
    assert pick.where.startswith(f"{edge_of(order, 'high') / 1e9:.6g} GHz")


@pytest.mark.parametrize("frequency, edges, match", [
    (HIGH_SETTING, None, "3.1 to 5 GHz"),
    (BAND, HIGH_SETTING_EDGES, "6 to 10.6 GHz"),
    (HIGH_SETTING[:-1], HIGH_SETTING_EDGES, "6 to 10.6 GHz"),
    (HIGH_SETTING[1:], HIGH_SETTING_EDGES, "6 to 10.6 GHz"),
])
def test_band_edges_must_match_the_sweep(frequency, edges, match):
    options = {} if edges is None else {"edges": edges}
    with pytest.raises(MeasurementError, match=match):
        sparam_figures(network(WIDE), network(frequency), **options)
    with pytest.raises(MeasurementError, match=match):
        noise_figures(frequency, np.full(frequency.size, 1e-9), **options)
