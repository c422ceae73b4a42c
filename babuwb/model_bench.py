import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from babuwb import MeasurementError
from babuwb import model
from babuwb.bursts import check_record
from babuwb.figures import report
from babuwb.netlist import flat_core_cards, radio_figures
from babuwb.noise import noise_figure_db
from babuwb.raw import read_plot, read_raw

DECKS = Path("benches/model")
CORE_SCHEMATIC = Path("circuits/babuwb_core.sp")
AMPLIFIER = Path("circuits/babuwb_rf.sp")
SEQUENCER = Path("rtl/wake_seq.sv")
SEQUENCER_WRAPPER = Path("rtl/wake_seq_cosim.v")
BAND = (3.1e9, 5.0e9, 20)                                     # 0.1 GHz steps, so 4 GHz is a point
CURRENTS = (0.0, 0.05e-3, 0.1e-3, 0.2e-3, 0.3e-3, 0.45e-3, 0.6e-3, 0.75e-3, 0.9e-3, 1.0e-3)
NOMINAL = 1.0e-3                                              # reference current, A
FIXTURES = ((50.0, 50.0), (10.0, 250.0))                    # gate and drain resistors of the noise runs
CLOCK_PERIOD = 1 / 62.4e6
ENABLE_PHASE = 0.5e-9                                         # enable after a rising clock edge, as in the wake bench
ENABLE = 20e-9
STOP = 420e-9
SIGNAL_NETS = {"in": "in", "g": "g", "d": "d", "d_hi": "d_hi", "fb": "fb", "rf_mid": "rf_mid", "out": "out"}


def verilog_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)


def precharge_cycles(root=Path(".")):
    """PRECHARGE_CYCLES of the sequencer's RTL.

    The wake bench simulates the d_cosim wrapper, which sets the parameter again. A wrapper that
    disagrees with the RTL's default would simulate another sequencer than the one synthesised,
    so it stops the bench.
    """
    root = Path(root)
    found = re.findall(r"\bparameter\s+(?:int\s+)?PRECHARGE_CYCLES\s*=\s*([^,;)\s]+)",
                       verilog_text(root / SEQUENCER))
    if len(found) != 1 or not found[0].isdigit() or int(found[0]) < 1:
        raise MeasurementError(f"{SEQUENCER}: no single whole PRECHARGE_CYCLES of at least 1 ({found})")
    cycles = int(found[0])
    for value in re.findall(r"\.PRECHARGE_CYCLES\s*\(\s*([^)]*?)\s*\)", verilog_text(root / SEQUENCER_WRAPPER)):
        if value != str(cycles):
            raise MeasurementError(f"{SEQUENCER_WRAPPER}: PRECHARGE_CYCLES set to {value} against {cycles} in {SEQUENCER}")
    return cycles


def release_delay(precharge_cycles, phase=ENABLE_PHASE):
    """Enable edge to the release: enable just after a rising clock edge, then the two synchroniser
    flops and the counter take one gated edge each."""
    first_edge = CLOCK_PERIOD - phase
    return first_edge + (2 + precharge_cycles - 1) * CLOCK_PERIOD


# NETLIST OF THE CORE

def cascode_subcircuit(netlist):
    """M1, M2 and the capacitance on their shared node, taken from the core.

    M1's fingers have their gate on g and one side on vss, M2's their gate on vcas and one side
    on d. Capacitance from the shared node or vcas to a net outside the cascode is returned to vss.
    """
    cards = flat_core_cards(netlist)
    mos = [card for card in cards if re.search(r"\bsg13_lv_nmos\b", card)]
    first = [card.split() for card in mos if card.split()[2] == "g"]
    shared = {net for words in first for net in (words[1], words[3])} - {"vss"}
    if len(shared) != 1:
        raise MeasurementError(f"{netlist}: M1's fingers share no single node ({sorted(shared)})")
    shared = shared.pop()
    second = [card.split() for card in mos
              if card.split()[2] == "vcas" and {card.split()[1], card.split()[3]} == {shared, "d"}]
    if not first or len(first) != len(second):
        raise MeasurementError(f"{netlist}: {len(first)} fingers of M1 against {len(second)} of M2")

    lines = [".subckt cascode g d vcas vss"]
    for words in first + second:
        lines.append(" ".join(words))
    inside = {shared, "g", "d", "vcas", "vss"}
    for card in cards:
        words = card.split()
        if card[0] in "Cc" and {shared, "vcas"} & set(words[1:3]):
            nodes = [net if net in inside else "vss" for net in words[1:3]]
            lines.append(f"{words[0]} {nodes[0]} {nodes[1]} {words[3]}")
    lines.append(".ends cascode")
    return "\n".join(lines) + "\n", shared, len(first)


def wiring_capacitance(netlist, shared):
    """Extracted capacitance between the amplifier's signal nets and to AC ground."""
    wiring = {}
    for card in flat_core_cards(netlist):
        words = card.split()
        if card[0] not in "Cc" or {shared, "vcas"} & set(words[1:3]):
            continue
        nodes = [SIGNAL_NETS.get(net) for net in words[1:3]]
        if nodes == [None, None]:
            continue
        if nodes[0] is None:
            nodes.reverse()
        key = tuple(nodes)
        wiring[key] = wiring.get(key, 0.0) + float(words[3])
    return wiring


# RUNS

class Run:
    def __init__(self, folder, header, netlist, root):
        self.folder = Path(folder)
        self.tokens = {"@HEADER@": str(header), "@NETLIST@": str(netlist), "@ROOT@": str(root),
                       "@POINTS@": str(BAND[2]), "@START@": f"{BAND[0]:g}", "@STOP@": f"{BAND[1]:g}"}

    def deck(self, name, **tokens):
        text = (DECKS / f"{name}.sp").read_text()
        for token, value in (self.tokens | tokens).items():
            text = text.replace(token, value)
        left = sorted(set(re.findall(r"@[A-Z]+@", text)))
        if left:
            raise MeasurementError(f"{name}.sp: no value for {', '.join(left)}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def simulate(self, name, outputs, **tokens):
        deck = self.deck(name, **tokens)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                  stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        failed = re.search(r"^\s*(error|.*\bfatal\b|.*timestep too small)", text, re.I | re.M)
        if done.returncode != 0 or failed:
            raise MeasurementError(f"{log}: ngspice failed ({failed.group(0).strip() if failed else done.returncode})")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise MeasurementError(f"{name}.sp wrote no {output}")


def check_band(frequency, source):
    expected = np.linspace(*BAND)
    if len(frequency) != len(expected) or not np.allclose(np.real(frequency), expected, rtol=1e-9):
        raise MeasurementError(f"{source}: the sweep is not {BAND[2]} points from {BAND[0]:g} to {BAND[1]:g} Hz")
    return expected


def bias_points(run):
    run.simulate("bias", ["bias.raw", "bias_gate.raw", "bias_gate_noise.raw"],
                 **{"@CURRENTS@": " ".join(f"{i:g}" for i in CURRENTS), "@NOMINAL@": f"{NOMINAL:g}"})
    plots = read_raw(run.folder / "bias.raw")
    if len(plots) != len(CURRENTS):
        raise MeasurementError(f"bias.raw: {len(plots)} operating points for {len(CURRENTS)} currents")
    points = []
    for current, plot in zip(CURRENTS, plots):
        value = {name: float(np.real(plot.vector(name))[0]) for name in
                 ("iset_a", "v(g)", "v(d)", "v(xcore.vcas)", "i(vload)", "i(vdd)", "i(vref_out)")}
        if not np.isclose(value["iset_a"], current):
            raise MeasurementError(f"bias.raw: point for {value['iset_a']:g} A where {current:g} A was asked")
        points.append({"reference": current, "gate": value["v(g)"], "drain": value["v(d)"],
                       "cascode_gate": value["v(xcore.vcas)"], "core_current": -value["i(vload)"],
                       "supply_current": -value["i(vload)"] - value["i(vdd)"] - value["i(vref_out)"]})
    return points


def gate_sweeps(run, name, vector):
    """The active and the precharge sweep of one vector of the bias run's gate probe."""
    plots = read_raw(run.folder / name)
    if len(plots) != 2:
        raise MeasurementError(f"{name}: {len(plots)} sweeps for 2")
    for plot in plots:
        check_band(plot.vector("frequency"), name)
    return [plot.vector(vector) for plot in plots]


def short_at_gate(impedance, density):
    """Admittance and noise current density that the precharge short adds at the gate, from the gate
    impedance and noise voltage density (V/sqrt(Hz)), active and then with Rbias1 shorted.

    The short-circuit noise currents of elements in parallel at the gate add, so the short's is
    the density over |Zg|^2 with Rbias1 shorted, less the same without.
    """
    active, precharge = (np.real(v) ** 2 / abs(z) ** 2 for v, z in zip(density, impedance))
    noise = precharge - active
    if np.any(noise < -1e-3 * active):
        raise MeasurementError("the gate has less noise with Rbias1 shorted than without")
    return 1 / impedance[1] - 1 / impedance[0], np.maximum(noise, 0.0)


def precharge_short(run):
    return short_at_gate(gate_sweeps(run, "bias_gate.raw", "v(g)"),
                         gate_sweeps(run, "bias_gate_noise.raw", "onoise_spectrum"))


def cascode_admittance(run, points):
    control = []
    for point in points:
        control += [f"alterparam vg = {point['gate']:.6g}", f"alterparam vd = {point['drain']:.6g}",
                    f"alterparam vcas = {point['cascode_gate']:.6g}", "reset"]
        for gate, drain in ((1, 0), (0, 1)):
            control += [f"alter @Vgate_ac[acmag] = {gate}", f"alter @Vdrain_ac[acmag] = {drain}",
                        f"ac lin {BAND[2]} {BAND[0]:g} {BAND[1]:g}",
                        "write cascode.raw v(g) v(d) i(Vgate_ac) i(Vdrain_ac)"]
    run.simulate("cascode", ["cascode.raw"], **{"@CASCODE@": str(run.folder / "cascode.spice"),
                                                "@CONTROL@": "\n".join(control)})
    plots = read_raw(run.folder / "cascode.raw")
    if len(plots) != 2 * len(points):
        raise MeasurementError(f"cascode.raw: {len(plots)} sweeps for {2 * len(points)}")
    tables = []
    for first, second in zip(plots[0::2], plots[1::2]):
        check_band(first.vector("frequency"), "cascode.raw")
        # Current into the cascode is the current out of each drive's positive node
        currents = np.stack([np.stack([-plot.vector("i(vgate_ac)"), -plot.vector("i(vdrain_ac)")], -1)
                             for plot in (first, second)], -1)
        voltages = np.stack([np.stack([plot.vector("v(g)"), plot.vector("v(d)")], -1)
                             for plot in (first, second)], -1)
        tables.append(model.two_port_admittance(currents, voltages))
    return tables


def cascode_correlations(run, points, admittances):
    """Noise correlation of the cascode at each bias point, from three outputs in each of two fixtures
    (six densities for four unknowns)."""
    control = []
    for point in points:
        for gate, drain in FIXTURES:
            control += [f"alterparam vg = {point['gate']:.6g}", f"alterparam vd = {point['drain']:.6g}",
                        f"alterparam vcas = {point['cascode_gate']:.6g}",
                        f"alterparam rgate = {gate:g}", f"alterparam rdrain = {drain:g}", "reset"]
            for output in ("v(g)", "v(d)", "v(g,d)"):
                control += [f"noise {output} Vgate_ac lin {BAND[2]} {BAND[0]:g} {BAND[1]:g}",
                            "setplot previous", "write cascode_noise.raw frequency onoise_spectrum"]
    run.simulate("cascode_noise", ["cascode_noise.raw"],
                 **{"@CASCODE@": str(run.folder / "cascode.spice"), "@CONTROL@": "\n".join(control)})
    plots = read_raw(run.folder / "cascode_noise.raw")
    spectra = 3 * len(FIXTURES)
    if len(plots) != spectra * len(points):
        raise MeasurementError(f"cascode_noise.raw: {len(plots)} spectra for {spectra * len(points)}")

    correlations = []
    for index, admittance in enumerate(admittances):
        rows, densities = [], []
        for number, (gate, drain) in enumerate(FIXTURES):
            impedance = np.linalg.inv(admittance + np.diag([1 / gate, 1 / drain]))
            outputs = (impedance[:, 0, :], impedance[:, 1, :], impedance[:, 0, :] - impedance[:, 1, :])
            for offset, row in enumerate(outputs):
                plot = plots[spectra * index + 3 * number + offset]
                check_band(plot.vector("frequency"), "cascode_noise.raw")
                rows.append(row)
                densities.append(np.real(plot.vector("onoise_spectrum")) ** 2)
        rows = np.stack(rows, 1)
        densities = np.stack(densities, 1)
        correlations.append(np.stack([model.correlation_from_outputs(rows[k], densities[k])
                                      for k in range(len(rows))]))
    return correlations


def passive_admittances(run):
    run.simulate("passives", ["passives.raw"])
    plot = read_plot(run.folder / "passives.raw", ["frequency", "i(vpad)"])
    frequency = check_band(plot.vector("frequency"), "passives.raw")
    admittances = {}
    for name in model.PASSIVES:
        y = np.empty((len(frequency), 2, 2), complex)
        y[:, 0, 0] = -plot.vector(f"i(v{name}_a1)")
        y[:, 1, 0] = -plot.vector(f"i(v{name}_b1)")
        y[:, 0, 1] = -plot.vector(f"i(v{name}_a2)")
        y[:, 1, 1] = -plot.vector(f"i(v{name}_b2)")
        admittances[name] = y
    return frequency, admittances, -plot.vector("i(vpad)")


def band_admittance(run, drain):
    """Three-port Y of the off band switches between d, d_hi and rf_mid, at the drain's voltage."""
    run.simulate("band", ["band.raw"], **{"@DRAIN@": f"{drain:.6g}"})
    plot = read_plot(run.folder / "band.raw", ["frequency", "i(vband_d1)"])
    frequency = check_band(plot.vector("frequency"), "band.raw")
    y = np.empty((len(frequency), 3, 3), complex)
    for column in range(3):
        for row, terminal in enumerate("dhm"):
            y[:, row, column] = -plot.vector(f"i(vband_{terminal}{column + 1})")
    return y


def wake_record(run, vdd, cycles):
    release = ENABLE + release_delay(cycles)
    run.simulate("wake", ["wake_envelope.raw"],
                 **{"@ENABLE@": f"{ENABLE:g}", "@RELEASE@": f"{release:.6g}", "@STOP@": f"{STOP:g}"})
    plot = read_plot(run.folder / "wake_envelope.raw", ["time", "i(vload)"])
    time = np.real(plot.vector("time"))
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasurementError(f"wake_envelope.raw: ends at {time[-1]:g} s before {STOP:g} s")
    core = -np.real(plot.vector("i(vload)"))
    supply = core - np.real(plot.vector("i(vdd)")) - np.real(plot.vector("i(vref_out)"))
    return time - ENABLE, np.real(plot.vector("v(g)")), core, supply * vdd, release - ENABLE


def whole_circuit(run, root):
    # The core comes from the run's netlist, so the parent's include of the schematic core is dropped.
    text = (root / AMPLIFIER).read_text()
    text = re.sub(r"^\.include\s+babuwb_core\.sp\s*$", "", text, flags=re.M | re.I)
    text = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {root / AMPLIFIER.parent / m.group(1)}",
                  text, flags=re.M | re.I)
    (run.folder / "babuwb_rf.spice").write_text(text)
    tokens = {"@AMPLIFIER@": str(run.folder / "babuwb_rf.spice")}
    run.simulate("amplifier", ["amplifier.raw"], **tokens)
    plot = read_plot(run.folder / "amplifier.raw", ["frequency", "s_2_1"])
    check_band(plot.vector("frequency"), "amplifier.raw")
    s21 = plot.vector("s_2_1")

    # NF on the same grid, active and in precharge, read as the noise bench reads its own
    run.simulate("amplifier_noise", ["amplifier_noise.raw"], **tokens)
    plots = read_raw(run.folder / "amplifier_noise.raw")
    if len(plots) != 2:
        raise MeasurementError(f"amplifier_noise.raw: {len(plots)} spectra for 2")
    for plot in plots:
        check_band(plot.vector("frequency"), "amplifier_noise.raw")
    active, precharge = (noise_figure_db(np.real(plot.vector("inoise_spectrum"))) for plot in plots)
    return s21, active, precharge


# MODEL BENCH

def bench(folder, header, netlist, temperature, vdd, root=Path(".")):
    root = Path(root).resolve()
    run = Run(folder, header, netlist, root)
    kelvin = model.kelvin(temperature)
    cycles = precharge_cycles(root)

    subcircuit, shared, fingers = cascode_subcircuit(netlist)
    (run.folder / "cascode.spice").write_text(subcircuit)
    wiring = wiring_capacitance(netlist, shared)

    points = bias_points(run)
    nominal = CURRENTS.index(NOMINAL)
    frequency, passives, pads = passive_admittances(run)
    band = band_admittance(run, points[nominal]["drain"])
    cascode = cascode_admittance(run, points)
    correlations = cascode_correlations(run, points, cascode)
    short, short_noise = precharge_short(run)
    tone = int(np.argmin(abs(frequency - model.TONE)))

    # Band gain and NF at the nominal bias
    amplifier = model.compose(cascode[nominal], correlations[nominal], passives, band, pads, wiring, frequency,
                              kelvin)
    network = amplifier.network()
    nf = amplifier.noise_figure_db()
    nf_precharge = model.compose(cascode[nominal], correlations[nominal], passives, band, pads, wiring,
                                 frequency, kelvin, short, short_noise).noise_figure_db()

    # Tone gain and NF against core current, from every bias point, active and in precharge
    tables = {name: [] for name in ("gain_active", "gain_precharge", "nf_active", "nf_precharge")}
    for y, c in zip(cascode, correlations):
        for state, extra, extra_noise in (("active", None, None), ("precharge", short, short_noise)):
            composed = model.compose(y, c, passives, band, pads, wiring, frequency, kelvin, extra, extra_noise)
            tables[f"gain_{state}"].append(float(abs(composed.network().s[tone, 1, 0])))
            tables[f"nf_{state}"].append(float(composed.noise_figure_db()[tone]))
    currents = np.array([point["core_current"] for point in points])
    time, gate, core, power, release = wake_record(run, vdd, cycles)
    time, envelope = model.gain_envelope(time, core, release, currents,
                                         tables["gain_active"], tables["gain_precharge"])
    _, nf_envelope = model.noise_envelope(time, core, release, currents,
                                          tables["nf_active"], tables["nf_precharge"])

    circuit_s21, circuit_nf, circuit_nf_precharge = whole_circuit(run, root)
    model_s21_db = 20 * np.log10(abs(network.s[tone, 1, 0]))
    circuit_s21_db = 20 * np.log10(abs(circuit_s21[tone]))

    sleep = time < 0
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature": temperature, "vdd": vdd,
        "frequency": frequency.tolist(), "s21_db": (20 * np.log10(abs(network.s[:, 1, 0]))).tolist(),
        "s11_db": (20 * np.log10(abs(network.s[:, 0, 0]))).tolist(), "nf_db": nf.tolist(),
        "circuit_s21_db": (20 * np.log10(abs(circuit_s21))).tolist(), "circuit_nf_db": circuit_nf.tolist(),
        "nf_precharge_db": nf_precharge.tolist(), "circuit_nf_precharge_db": circuit_nf_precharge.tolist(),
        "tone_gain": float(abs(network.s[tone, 1, 0]) ** 2), "tone_nf_db": float(nf[tone]),
        "time": time.tolist(), "envelope": envelope.tolist(), "nf_envelope_db": nf_envelope.tolist(),
        "supply_power": power.tolist(), "gate_voltage": gate.tolist(), "core_current": core.tolist(),
        "precharge_cycles": cycles, "release": release,
        "sleep_power": float(np.mean(power[sleep])) if sleep.any() else None,
        "bias": points, "fingers": fingers, "tone_gain_active": tables["gain_active"],
        "tone_gain_precharge": tables["gain_precharge"], "tone_nf_active_db": tables["nf_active"],
        "tone_nf_precharge_db": tables["nf_precharge"],
    }
    check_record(record, run.folder / "model.json")
    (run.folder / "model.json").write_text(json.dumps(record))

    return {
        "s21_error_db": abs(model_s21_db - circuit_s21_db),
        "model_s21_db": model_s21_db,
        "circuit_s21_db": circuit_s21_db,
        "nf_error_db": float(np.max(abs(nf - circuit_nf))),
        "model_nf_max_db": float(np.max(nf)),
        "circuit_nf_max_db": float(np.max(circuit_nf)),
        "nf_precharge_error_db": float(np.max(abs(nf_precharge - circuit_nf_precharge))),
        "model_s21_min_db": float(np.min(record["s21_db"])),
        "model_wake_ns": 1e9 * model.wake_time(time, envelope, 0.0),
        "model_release_ns": 1e9 * release,
        "model_p_active_mw": 1e3 * float(power[-1]),
    }


def extraction_figures(netlist, results):
    """The core's finger count joined to the results, or an error on a core that is not the extraction.

    The check comes after the runs, so that a run on the schematic (signoff sim --schematic) shows
    the model's figures in its log while it still fails.
    """
    try:
        return radio_figures(netlist, CORE_SCHEMATIC) | results
    except MeasurementError:
        print("model: figures on a core that is not the extraction, not for sign-off:", file=sys.stderr)
        print("\n".join(f"  {name} = {float(value):.6g}" for name, value in results.items()), file=sys.stderr)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m babuwb.model_bench",
                                     description="Block runs, the model and the whole circuit at one corner.")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        results = bench(folder, os.environ["SIGNOFF_HEADER"], netlist,
                        float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        results = extraction_figures(netlist, results)
    except KeyError as error:
        print(f"model: error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (MeasurementError, np.linalg.LinAlgError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return report(results, "model")


if __name__ == "__main__":
    sys.exit(main())
