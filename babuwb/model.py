import numpy as np
import skrf

from babuwb import MeasurementError

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0
Z0 = 50.0
TONE = 4e9

# TOPOLOGY
# Nodes of the amplifier. The supply, vcas and the mirror's bias node are AC ground.
NODES = ("in", "g", "d", "fb", "mid", "out")
SERIES = {            # element: (node a, node b)
    "rf": ("d", "mid"),
    "cf": ("mid", "fb"),
    "rp": ("fb", "g"),
    "lf": ("fb", "g"),
    "cin": ("in", "g"),
    "cout": ("d", "out"),
}
SHUNT = {             # element: node, the other end at AC ground
    "rbias": "g",
    "rsh": "out",
    "lin": "in",
    "ld": "d",
}
PADS = ("in", "out")
PASSIVES = tuple(SERIES) + tuple(SHUNT)


def kelvin(celsius):
    return 273.15 + celsius


def index(node):
    return NODES.index(node)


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
        raise MeasurementError("the noise outputs do not determine the cascode's correlation matrix")
    c11, c22, c12_real, c12_imag = solution
    c12 = c12_real + 1j * c12_imag
    return np.array([[c11, c12], [np.conj(c12), c22]])


# COMPOSITION

def stamp(matrix, nodes, block):
    """Add a block's matrix between the given nodes (None is AC ground)."""
    for row, node_row in enumerate(nodes):
        if node_row is None:
            continue
        for column, node_column in enumerate(nodes):
            if node_column is None:
                continue
            matrix[..., index(node_row), index(node_column)] += block[..., row, column]


def compose(cascode_y, cascode_c, passive_y, pad_y, wiring, frequency, temperature, gate_extra=None):
    """Nodal admittance and noise correlation of the whole amplifier.

    Y = Ycascode(g, d) + sum of the passives' stamps + pads + wiring capacitance, and
    C = Ccascode(g, d) + 2kT (Y + Y^H) of each passive.  gate_extra is an admittance added at
    the gate, such as the precharge short's, noiseless.
    """
    points = len(frequency)
    admittance = np.zeros((points, len(NODES), len(NODES)), complex)
    correlation = np.zeros_like(admittance)

    stamp(admittance, ("g", "d"), cascode_y)
    stamp(correlation, ("g", "d"), cascode_c)

    for name, nodes in SERIES.items():
        stamp(admittance, nodes, passive_y[name])
        stamp(correlation, nodes, thermal_correlation(passive_y[name], temperature))
    for name, node in SHUNT.items():
        y11 = passive_y[name][:, :1, :1]
        stamp(admittance, (node,), y11)
        stamp(correlation, (node,), thermal_correlation(y11, temperature))
    for node in PADS:
        stamp(admittance, (node,), pad_y[:, None, None])

    if gate_extra is not None:
        stamp(admittance, ("g",), np.asarray(gate_extra)[:, None, None])

    omega = 2 * np.pi * np.asarray(frequency)
    for (node_a, node_b), capacitance in wiring.items():
        y = 1j * omega * capacitance
        block = np.stack([np.stack([y, -y], -1), np.stack([-y, y], -1)], -2)
        if node_b is None:
            stamp(admittance, (node_a,), block[:, :1, :1])
        else:
            stamp(admittance, (node_a, node_b), block)
    return admittance, correlation


def port_admittance(admittance, ports=("in", "out")):
    """Kron reduction onto the ports: Ypp - Ypi Yii^-1 Yip."""
    keep = [index(node) for node in ports]
    inner = [index(node) for node in NODES if node not in ports]
    ypp = admittance[:, keep][:, :, keep]
    ypi = admittance[:, keep][:, :, inner]
    yip = admittance[:, inner][:, :, keep]
    yii = admittance[:, inner][:, :, inner]
    return ypp - ypi @ np.linalg.solve(yii, yip)


def s_parameters(admittance, frequency):
    y = port_admittance(admittance)
    s = skrf.network.y2s(y, z0=Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def noise_figure_db(admittance, correlation):
    """NF with 50 ohm terminations, the source's noise taken at 290 K.

    With the terminations stamped, Z = Y^-1, the output density is z C z^H for the row z of
    the output node, and the source's share is |z_in|^2 4kT0/Z0.
    """
    loaded = admittance.copy()
    loaded[:, index("in"), index("in")] += 1 / Z0
    loaded[:, index("out"), index("out")] += 1 / Z0
    row = np.linalg.inv(loaded)[:, index("out"), :]
    amplifier = np.einsum("fi,fij,fj->f", row, correlation, np.conj(row)).real
    source = abs(row[:, index("in")]) ** 2 * 4 * BOLTZMANN * T0 / Z0
    return 10 * np.log10(1 + amplifier / source)


# WAKE ENVELOPE

def gain_envelope(time, core_current, release, table_current, active_gain, precharge_gain):
    """Tone amplitude against its settled value, quasi-static in the core current.

    The gain at each instant is the model's |S21| at the tone, interpolated in the table of
    bias points at the instant's core current, with the precharge table before the release,
    over the gain at the last instant.
    """
    time = np.asarray(time)
    order = np.argsort(table_current)
    table = np.asarray(table_current)[order]
    current = np.clip(core_current, table[0], table[-1])
    active = np.interp(current, table, np.asarray(active_gain)[order])
    precharge = np.interp(current, table, np.asarray(precharge_gain)[order])
    gain = np.where(time < release, precharge, active)
    return time, gain / gain[-1]


def wake_time(time, envelope, enable, tolerance_db=0.5):
    """Last instant after the enable edge at which the envelope lies outside the tolerance."""
    level = 20 * np.log10(np.maximum(envelope, 1e-12))
    outside = np.flatnonzero((abs(level) > tolerance_db) & (time >= enable))
    if len(outside) == 0:
        return 0.0
    return time[outside[-1]] - enable


# BURST SCHEDULES

def sensitivity_loss_db(time, envelope, preamble_start, preamble_length, gain, noise_figure,
                        next_noise_figure, points=4000):
    """Loss of the preamble's signal-to-noise energy against an amplifier that is always on.

    With the amplitude envelope e(t), the cascade's noise factor follows Friis,
    F(t) = F_lna + (F_next - 1) / (G e(t)^2), and the received SNR is proportional to 1 / F(t).
    The loss is 10 log10 of the always-on integral T / F_on over the integral of 1 / F(t).
    The envelope is zero before the first instant and holds its last value after the last.
    """
    f_lna = 10 ** (noise_figure / 10)
    f_next = 10 ** (next_noise_figure / 10)
    instants = preamble_start + (np.arange(points) + 0.5) * preamble_length / points
    e = np.interp(instants, time, envelope, left=0.0, right=envelope[-1])
    power_gain = gain * e ** 2
    with np.errstate(divide="ignore"):
        inverse = np.where(power_gain > 0, power_gain / (f_lna * power_gain + f_next - 1), 0.0)
    on = gain / (f_lna * gain + f_next - 1)
    received = inverse.mean()
    if received <= 0:
        return np.inf
    return 10 * np.log10(on / received)


def burst_energy(time, supply_power, on_time, period, sleep_power):
    """Supply energy of one period: the wake record over the on time, then steady power, then sleep."""
    if on_time > period:
        raise MeasurementError("the on time is longer than the burst period")
    inside = time <= on_time
    recorded = np.trapezoid(supply_power[inside], time[inside])
    steady = supply_power[-1] * max(on_time - time[-1], 0.0)
    return recorded + steady + sleep_power * (period - on_time)
