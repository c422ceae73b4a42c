import numpy as np
import skrf
from scipy.integrate import trapezoid
from scipy.interpolate import PchipInterpolator

from babuwb import MeasurementError
from babuwb.wake import last_outside

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0
Z0 = 50.0
TONE = 4e9

# TOPOLOGY
# Nodes of the amplifier in the low band, named as in babuwb_rf and the core. The supply, vcas and
# the mirror's bias node are AC ground (None).
NODES = ("rfin", "mid", "in", "g", "d", "d_hi", "fb", "rf_mid", "out", "rfout")
PASSIVES = {             # element: its two nodes, in the order of its block run
    "cm": ("rfin", None),
    "ls": ("rfin", "mid"),
    "lin": ("mid", None),
    "lg": ("mid", "in"),
    "cin": ("in", "g"),
    "rbias": ("g", None),
    "rp": ("fb", "g"),
    "lf": ("fb", "g"),
    "cf": ("rf_mid", "fb"),
    "rf": ("d", "rf_mid"),
    "ld": ("d", None),
    "ld2": ("d", "d_hi"),
    "cout": ("d", "out"),
    "rsh": ("out", None),
    "lo": ("out", "rfout"),
}
BAND_SWITCHES = ("d", "d_hi", "rf_mid")  # off in the low band, a passive three-port
PADS = ("rfin", "rfout")


def kelvin(celsius):
    return 273.15 + celsius


# ADMITTANCE AND NOISE OF THE PARTS

def two_port_admittance(port_currents, port_voltages):
    """Y from two drives: the columns of I and V are the drives, and I = Y V."""
    currents = np.asarray(port_currents)
    voltages = np.asarray(port_voltages)
    return currents @ np.linalg.inv(voltages)


def thermal_correlation(y, temperature):
    """Noise current correlation of a passive multiport at one temperature: 2kT (Y + Y^H)."""
    return 2 * BOLTZMANN * temperature * (y + np.conj(np.swapaxes(y, -1, -2)))


def correlation_from_outputs(impedances, densities):
    """Noise current correlation of a two-port from node voltage densities.

    Each row of impedances is the pair (z1, z2) from the port currents to one measured voltage,
    and densities the measured voltage density squared.  The density is
    |z1|^2 C11 + |z2|^2 C22 + 2 Re(z1 z2* C12), which is linear in C11, C22, Re C12 and Im C12.
    """
    z1, z2 = np.asarray(impedances).T
    cross = z1 * np.conj(z2)
    system = np.column_stack([abs(z1) ** 2, abs(z2) ** 2, 2 * cross.real, -2 * cross.imag])
    solution, _, rank, _ = np.linalg.lstsq(system, np.asarray(densities), rcond=None)
    if rank < 4:
        raise MeasurementError("the noise outputs do not determine the two-port's correlation matrix")
    c11, c22, c12_real, c12_imag = solution
    c12 = c12_real + 1j * c12_imag
    return np.array([[c11, c12], [np.conj(c12), c22]])


def series_block(y):
    """Two-port admittance of an element of admittance y between its two nodes."""
    y = np.asarray(y)
    return np.stack([np.stack([y, -y], -1), np.stack([-y, y], -1)], -2)


# NODAL COMPOSITION

class Nodal:
    """Nodal admittance Y and noise current correlation C of a network, one stamp a block.

    A block's nodes name the network's nodes it joins, None for AC ground.  The network's
    noise is C = sum of the blocks' C, each block's C either given or, for a passive block,
    2kT (Y + Y^H) at its temperature.
    """

    def __init__(self, nodes, frequency, ports=("in", "out")):
        self.nodes = tuple(nodes)
        self.ports = tuple(ports)
        self.frequency = np.asarray(frequency, float)
        size = (len(self.frequency), len(self.nodes), len(self.nodes))
        self.admittance = np.zeros(size, complex)
        self.correlation = np.zeros(size, complex)

    def _stamp(self, matrix, nodes, block):
        block = np.broadcast_to(block, (len(self.frequency), len(nodes), len(nodes)))
        for row, node_row in enumerate(nodes):
            for column, node_column in enumerate(nodes):
                if node_row is not None and node_column is not None:
                    matrix[:, self.nodes.index(node_row), self.nodes.index(node_column)] += block[:, row, column]

    def add(self, nodes, admittance, correlation=None):
        self._stamp(self.admittance, nodes, admittance)
        if correlation is not None:
            self._stamp(self.correlation, nodes, correlation)

    def add_passive(self, nodes, admittance, temperature):
        self.add(nodes, admittance, thermal_correlation(np.asarray(admittance), temperature))

    def add_capacitor(self, node_a, node_b, capacitance):
        self.add((node_a, node_b), series_block(2j * np.pi * self.frequency * capacitance))

    def reduced(self, ports):
        """Kron reduction onto the ports: Y' = Ypp - Ypi Yii^-1 Yip, C' = T C T^H with T = [1, -Ypi Yii^-1]."""
        keep = [self.nodes.index(node) for node in ports]
        inner = [index for index in range(len(self.nodes)) if index not in keep]
        order = keep + inner
        y = self.admittance[:, order][:, :, order]
        c = self.correlation[:, order][:, :, order]
        count = len(keep)
        ypp, ypi = y[:, :count, :count], y[:, :count, count:]
        yip, yii = y[:, count:, :count], y[:, count:, count:]
        transfer = -np.swapaxes(np.linalg.solve(np.swapaxes(yii, 1, 2), np.swapaxes(ypi, 1, 2)), 1, 2)
        t = np.concatenate([np.broadcast_to(np.eye(count), ypp.shape), transfer], axis=2)
        return ypp + transfer @ yip, t @ c @ np.conj(np.swapaxes(t, 1, 2))

    def network(self):
        y, _ = self.reduced(self.ports)
        return skrf.Network(frequency=skrf.Frequency.from_f(self.frequency, unit="hz"),
                            s=skrf.network.y2s(y, z0=Z0), z0=Z0)

    def noise_figure_db(self):
        """NF between 50 ohm terminations, the source's noise taken at 290 K.

        With the terminations added, Z = Y^-1, the output density is z C z^H for the output's
        row z of Z, and the source's share is |z_in|^2 4kT0/Z0.
        """
        y, c = self.reduced(self.ports)
        row = np.linalg.inv(y + np.eye(2) / Z0)[:, 1, :]
        density = np.einsum("fi,fij,fj->f", row, c, np.conj(row))
        # A Hermitian C gives a real density; an imaginary part is a slip in C or its transfer
        if not np.all(np.isfinite(density)) or np.any(abs(density.imag) > 1e-9 * abs(density.real) + 1e-40):
            raise MeasurementError("the output noise density is not real: the noise correlation is not Hermitian")
        if np.any(density.real < 0):
            raise MeasurementError("the output noise density is negative")
        amplifier = density.real
        source = abs(row[:, 0]) ** 2 * 4 * BOLTZMANN * T0 / Z0
        return 10 * np.log10(1 + amplifier / source)


def compose(cascode_y, cascode_c, passive_y, band_y, pad_y, wiring, frequency, temperature, gate_extra=None,
            gate_extra_noise=None):
    """The whole amplifier: the cascode between g and d, each passive and the off band switches from
    their own runs at the corner's temperature, the pads, the extracted wiring capacitance, and
    gate_extra (an admittance added at the gate, such as the precharge short's) with
    gate_extra_noise, the noise current density that it adds at the gate (A^2/Hz, none if not given)."""
    amplifier = Nodal(NODES, frequency, PADS)
    amplifier.add(("g", "d"), cascode_y, cascode_c)
    for name, nodes in PASSIVES.items():
        amplifier.add_passive(nodes, passive_y[name], temperature)
    amplifier.add_passive(BAND_SWITCHES, band_y, temperature)
    for node in PADS:
        amplifier.add((node,), np.asarray(pad_y)[:, None, None])
    if gate_extra is not None:
        noise = None if gate_extra_noise is None else np.asarray(gate_extra_noise)[:, None, None]
        amplifier.add(("g",), np.asarray(gate_extra)[:, None, None], noise)
    for (node_a, node_b), capacitance in wiring.items():
        amplifier.add_capacitor(node_a, node_b, capacitance)
    return amplifier


# WAKE ENVELOPE

def quasi_static(time, core_current, release, table_current, active, precharge):
    """A figure of the bias points at each instant, quasi-static in the core current.

    The figure is interpolated (monotone cubic) in the table of bias points at the instant's core
    current, from the precharge table before the release and the active table after it.
    """
    time = np.asarray(time)
    order = np.argsort(table_current)
    table = np.asarray(table_current)[order]
    current = np.clip(core_current, table[0], table[-1])
    active = PchipInterpolator(table, np.asarray(active)[order])(current)
    precharge = PchipInterpolator(table, np.asarray(precharge)[order])(current)
    return np.where(time < release, precharge, active)


def gain_envelope(time, core_current, release, table_current, active_gain, precharge_gain):
    """Tone amplitude against its settled value, quasi-static in the core current.

    The gain at each instant is the model's |S21| at the tone at the instant's core current
    (quasi_static), over the gain at the last instant.
    """
    gain = quasi_static(time, core_current, release, table_current, active_gain, precharge_gain)
    return np.asarray(time), gain / gain[-1]


def noise_envelope(time, core_current, release, table_current, active_nf, precharge_nf):
    """The amplifier's NF at the tone (dB) at each instant, quasi-static in the core current,
    interpolated in dB from the NF of the bias points, in precharge before the release."""
    return np.asarray(time), quasi_static(time, core_current, release, table_current, active_nf, precharge_nf)


def wake_time(time, envelope, enable):
    """Last instant after the enable edge at which the envelope lies outside the wake bench's band."""
    level = 20 * np.log10(np.maximum(envelope, 1e-12))
    return last_outside(np.asarray(time), level, enable)


# BURST SCHEDULES

def sensitivity_loss_db(time, envelope, preamble_start, preamble_length, gain, noise_figure,
                        next_noise_figure, points=4000):
    """Loss of the preamble's signal-to-noise energy against an amplifier that is always on.

    With the amplitude envelope e(t) and the amplifier's noise factor F_lna(t), the cascade's
    noise factor follows Friis, F(t) = F_lna(t) + (F_next - 1) / (G e(t)^2), and the received SNR
    is proportional to 1 / F(t). The loss is 10 log10 of the always-on integral T / F_on over the
    integral of 1 / F(t), where F_on has the settled NF and gain. noise_figure (dB) is one value
    or one at each instant of time, whose last is the settled NF. The envelope is zero before the
    first instant, and both hold their last value after the last.
    """
    time = np.asarray(time, float)
    envelope = np.asarray(envelope, float)
    noise_figure = np.broadcast_to(np.asarray(noise_figure, float), time.shape)
    if len(time) < 2 or envelope.shape != time.shape:
        raise MeasurementError("the envelope needs at least two instants, one value at each")
    for name, values in (("time", time), ("envelope", envelope), ("noise figure", noise_figure),
                         ("gain", gain), ("next noise figure", next_noise_figure)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"the {name} is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the envelope's instants do not increase")
    if np.any(envelope < 0) or gain <= 0:
        raise MeasurementError("the envelope is negative or the gain is not positive")
    if np.any(noise_figure < 0) or next_noise_figure < 0:
        raise MeasurementError("a noise figure is under 0 dB")
    if not (np.isfinite(preamble_start) and np.isfinite(preamble_length) and preamble_length > 0):
        raise MeasurementError("the preamble has no finite length")
    f_next = 10 ** (next_noise_figure / 10)
    instants = preamble_start + (np.arange(points) + 0.5) * preamble_length / points
    e = np.interp(instants, time, envelope, left=0.0, right=envelope[-1])
    f_lna = np.interp(instants, time, 10 ** (noise_figure / 10))
    power_gain = gain * e ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        inverse = np.where(power_gain > 0, power_gain / (f_lna * power_gain + f_next - 1), 0.0)
    on = gain / (10 ** (noise_figure[-1] / 10) * gain + f_next - 1)
    received = inverse.mean()
    if not received > 0:
        raise MeasurementError("no signal is received over the preamble")
    return 10 * np.log10(on / received)


def burst_energy(time, supply_power, on_time, period, sleep_power):
    """Supply energy of one period: the wake record over the on time, then steady power, then sleep."""
    if on_time > period:
        raise MeasurementError("the on time is longer than the burst period")
    inside = time <= on_time
    recorded = trapezoid(supply_power[inside], time[inside])
    steady = supply_power[-1] * max(on_time - time[-1], 0.0)
    return recorded + steady + sleep_power * (period - on_time)
