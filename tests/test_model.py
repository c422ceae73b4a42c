import json
import re
from pathlib import Path

import numpy as np
import pytest

from babuwb import MeasurementError
from babuwb import bursts, model
from babuwb.model_bench import (CLOCK_PERIOD, cascode_subcircuit, precharge_cycles, release_delay,
                                 short_at_gate, wiring_capacitance)

FREQUENCY = np.array([1e9, 4e9, 10e9])


def resistor(value):
    return model.series_block(np.full(len(FREQUENCY), 1 / value, complex))


# COMPOSITION

def test_attenuator_of_6_db():
    # Matched pi pad of 6 dB: shunt 150.48 ohm, series 37.35 ohm
    pad = model.Nodal(("in", "out"), FREQUENCY)
    pad.add_passive(("in", None), resistor(150.48)[:, :1, :1], 290)
    pad.add_passive(("out", None), resistor(150.48)[:, :1, :1], 290)
    pad.add_passive(("in", "out"), resistor(37.35), 290)
    s = pad.network().s
    assert 20 * np.log10(abs(s[:, 1, 0])) == pytest.approx(-6.0, abs=0.01)
    assert np.all(abs(s[:, 0, 0]) < 1e-3)


def line(length, frequency):
    """Y of a lossless 50 ohm line, from its ABCD matrix."""
    theta = 2 * np.pi * frequency * length / 3e8
    cos, sin = np.cos(theta), np.sin(theta)
    a, b, c, d = cos, 1j * 50 * sin, 1j * sin / 50, cos
    return np.stack([np.stack([d / b, (b * c - a * d) / b], -1), np.stack([-1 / b, a / b], -1)], -2)


def test_lossless_line_through_an_inner_node():
    network = model.Nodal(("in", "middle", "out"), FREQUENCY)
    network.add(("in", "middle"), line(0.013, FREQUENCY))
    network.add(("middle", "out"), line(0.029, FREQUENCY))
    s = network.network().s
    assert 20 * np.log10(abs(s[:, 1, 0])) == pytest.approx(0.0, abs=1e-9)
    assert np.all(abs(s[:, 0, 0]) < 1e-9)


def test_gain_of_a_transconductance_into_50_ohm():
    # An ideal transconductance between 50 ohm ports gives S21 = -2 gm Z0
    network = model.Nodal(("in", "out"), FREQUENCY)
    y = np.zeros((len(FREQUENCY), 2, 2), complex)
    y[:, 1, 0] = 0.04
    network.add(("in", "out"), y)
    s = network.network().s
    assert s[:, 1, 0] == pytest.approx(np.full(3, -4.0))


# NOISE

def pad_stage(nodes, loss_db, temperature, network):
    gain = 10 ** (-loss_db / 20)
    series = 50 * (1 - gain ** 2) / (2 * gain)
    shunt = 50 * (1 + gain) / (1 - gain)
    network.add_passive((nodes[0], None), resistor(shunt)[:, :1, :1], temperature)
    network.add_passive((nodes[1], None), resistor(shunt)[:, :1, :1], temperature)
    network.add_passive(nodes, resistor(series), temperature)


def test_two_stages_by_friis():
    # A 3 dB pad at 290 K, then a 6 dB pad at 580 K: F = F1 + (F2 - 1) / G1 with F = 1 + (T/T0)(L - 1)
    network = model.Nodal(("in", "middle", "out"), FREQUENCY)
    pad_stage(("in", "middle"), 3.0, 290.0, network)
    pad_stage(("middle", "out"), 6.0, 580.0, network)
    loss1, loss2 = 10 ** 0.3, 10 ** 0.6
    f1 = 1 + (loss1 - 1)
    f2 = 1 + 2 * (loss2 - 1)
    expected = 10 * np.log10(f1 + (f2 - 1) * loss1)
    assert network.noise_figure_db() == pytest.approx(np.full(3, expected), abs=0.05)


def test_matched_3_db_pad_reads_3_db():
    network = model.Nodal(("in", "out"), FREQUENCY)
    pad_stage(("in", "out"), 3.0, 290.0, network)
    assert network.noise_figure_db() == pytest.approx(np.full(3, 3.0), abs=0.05)


def test_thermal_noise_of_a_lossy_element():
    # 4kT Re(y) across the element, whatever its reactance
    y = np.array([0.01 - 0.03j])
    correlation = model.thermal_correlation(model.series_block(y), 350.0)[0] / (4 * model.BOLTZMANN * 350.0)
    assert correlation == pytest.approx(0.01 * np.array([[1, -1], [-1, 1]]), rel=1e-12, abs=1e-15)


def abcd_series(z):
    return np.array([[1, z], [0, 1]], complex)


def abcd_shunt(y):
    return np.array([[1, 0], [y, 1]], complex)


def reactive_ladder(frequency, temperature):
    """A passive ladder with inner nodes and lossy reactive parts, as a Nodal network and as the
    available gain from its ABCD matrix."""
    w = 2 * np.pi * frequency
    series_in = 8 + 1j * w * 3e-9            # lossy inductor
    shunt_a = 2e-3 + 1j * w * 0.6e-12        # lossy capacitor
    series_ab = 1 / (1j * w * 0.4e-12)       # lossless capacitor
    shunt_b = 1 / (30 + 1j * w * 2e-9)       # lossy inductor
    series_out = 20.0
    network = model.Nodal(("in", "a", "b", "out"), frequency)
    for nodes, z in ((("in", "a"), series_in), (("a", "b"), series_ab), (("b", "out"), series_out)):
        network.add_passive(nodes, model.series_block(np.full(len(frequency), 1 / z, complex)), temperature)
    for node, y in (("a", shunt_a), ("b", shunt_b)):
        network.add_passive((node,), model.series_block(np.full(len(frequency), y, complex))[:, :1, :1],
                            temperature)

    gains = []
    for k in range(len(frequency)):
        pick = (lambda value: np.broadcast_to(value, frequency.shape)[k])
        a, b, c, d = (abcd_series(pick(series_in)) @ abcd_shunt(pick(shunt_a)) @ abcd_series(pick(series_ab))
                      @ abcd_shunt(pick(shunt_b)) @ abcd_series(pick(series_out))).ravel()
        total = a + b / model.Z0 + c * model.Z0 + d
        s21, s22 = 2 / total, (-a + b / model.Z0 - c * model.Z0 + d) / total
        gains.append(abs(s21) ** 2 / (1 - abs(s22) ** 2))
    return network, np.array(gains)


@pytest.mark.parametrize("temperature", [model.T0, 400.0])
def test_passive_reactive_network_reads_its_available_gain(temperature):
    # A passive network at one temperature T has Te = T (1/GA - 1), so F = 1/GA at T0
    frequency = np.array([1e9, 3.1e9, 4e9, 5e9, 10e9])
    network, available_gain = reactive_ladder(frequency, temperature)
    assert np.all(available_gain < 0.9)
    expected = 10 * np.log10(1 + temperature / model.T0 * (1 / available_gain - 1))
    assert network.noise_figure_db() == pytest.approx(expected, abs=1e-6)


def test_non_hermitian_correlation_is_refused():
    network = model.Nodal(("in", "out"), FREQUENCY)
    pad_stage(("in", "out"), 3.0, 290.0, network)
    network.correlation[:, 0, 1] += 1e-21j
    with pytest.raises(MeasurementError, match="not Hermitian"):
        network.noise_figure_db()


def test_short_taken_from_the_gate_probe():
    # The rest of the circuit at the gate, then Rbias alone or shorted, each with its own noise current
    rest, rest_noise = np.array([0.004 + 0.02j]), np.array([3e-23])
    bias = {"active": (np.array([5e-4 + 1e-5j]), np.array([0.8e-23])),
            "precharge": (np.array([2e-3 + 2e-4j]), np.array([4.5e-23]))}
    impedance = [1 / (rest + bias[state][0]) for state in ("active", "precharge")]
    density = [np.sqrt(abs(z) ** 2 * (rest_noise + bias[state][1])) for z, state in zip(impedance, bias)]
    admittance, noise = short_at_gate(impedance, density)
    assert admittance == pytest.approx(bias["precharge"][0] - bias["active"][0], rel=1e-9)
    assert noise == pytest.approx(bias["precharge"][1] - bias["active"][1], rel=1e-9)
    with pytest.raises(MeasurementError):
        short_at_gate(impedance[::-1], density[::-1])


def test_correlation_recovered_from_output_densities():
    known = np.array([[2e-22, 0.6e-22 - 0.4e-22j], [0.6e-22 + 0.4e-22j, 5e-22]])
    y = np.array([[0.002 + 0.01j, -0.0005j], [0.08 - 0.02j, 0.004 + 0.003j]])
    rows, densities = [], []
    for gate, drain in ((50, 50), (10, 250), (250, 10)):
        z = np.linalg.inv(y + np.diag([1 / gate, 1 / drain]))
        for row in (z[0], z[1], z[0] - z[1]):
            rows.append(row)
            densities.append(np.real(row @ known @ np.conj(row)))
    assert model.correlation_from_outputs(rows, densities) == pytest.approx(known, rel=1e-6, abs=1e-30)


def test_correlation_needs_four_independent_outputs():
    rows = [np.array([1.0, 0.0])] * 4
    with pytest.raises(MeasurementError):
        model.correlation_from_outputs(rows, [1.0] * 4)


# WAKE AND BURSTS

TIME = np.linspace(0, 400e-9, 4001)


def test_settled_envelope_loses_nothing():
    loss = model.sensitivity_loss_db(TIME, np.ones_like(TIME), 0.0, 1e-6, 20.0, 3.0, 10.0)
    assert loss == pytest.approx(0.0, abs=1e-9)


def test_envelope_off_for_a_quarter_of_the_preamble():
    envelope = np.where(TIME < 100e-9, 0.0, 1.0)
    loss = model.sensitivity_loss_db(TIME, envelope, 0.0, 400e-9, 20.0, 3.0, 10.0)
    assert loss == pytest.approx(-10 * np.log10(0.75), abs=0.01)


def test_lead_past_the_wake_loses_nothing():
    envelope = np.where(TIME < 100e-9, 0.0, 1.0)
    loss = model.sensitivity_loss_db(TIME, envelope, 150e-9, 1e-6, 20.0, 3.0, 10.0)
    assert loss == pytest.approx(0.0, abs=1e-9)


def test_noise_rise_for_a_quarter_of_the_preamble():
    # Settled gain throughout, and NF 6 dB in place of 3 dB for the first 100 ns of 400 ns
    f_settled, f_waking, f_next, gain = 10 ** 0.3, 10 ** 0.6, 10.0, 20.0
    noise_figure = np.where(TIME < 100e-9, 6.0, 3.0)
    loss = model.sensitivity_loss_db(TIME, np.ones_like(TIME), 0.0, 400e-9, gain, noise_figure, 10.0)
    on = 1 / (f_settled + (f_next - 1) / gain)
    received = 0.25 / (f_waking + (f_next - 1) / gain) + 0.75 * on
    assert loss == pytest.approx(10 * np.log10(on / received), abs=0.005)
    # A constant NF given at every instant reads as the same NF given once
    once = model.sensitivity_loss_db(TIME, np.full_like(TIME, 0.5), 0.0, 200e-9, gain, 3.0, 10.0)
    assert model.sensitivity_loss_db(TIME, np.full_like(TIME, 0.5), 0.0, 200e-9, gain, np.full_like(TIME, 3.0),
                                     10.0) == pytest.approx(once, rel=1e-12)


@pytest.mark.parametrize("change", [
    {"envelope": np.where(TIME < 50e-9, np.nan, 1.0)},
    {"envelope": np.where(TIME < 50e-9, -0.1, 1.0)},
    {"noise_figure": np.where(TIME < 50e-9, np.inf, 3.0)},
    {"noise_figure": -1.0},
    {"gain": np.nan},
    {"envelope": np.zeros_like(TIME)},
])
def test_loss_refuses_a_bad_record(change):
    arguments = {"envelope": np.ones_like(TIME), "gain": 20.0, "noise_figure": 3.0} | change
    with pytest.raises(MeasurementError):
        model.sensitivity_loss_db(TIME, arguments["envelope"], 0.0, 1e-6, arguments["gain"],
                                  arguments["noise_figure"], 10.0)


def test_half_gain_costs_through_the_next_stage():
    # Amplitude 0.5 over the whole preamble: F = F1 + (F2 - 1) / (G / 4)
    f1, f2, gain = 2.0, 10.0, 20.0
    loss = model.sensitivity_loss_db(TIME, np.full_like(TIME, 0.5), 0.0, 200e-9, gain,
                                     10 * np.log10(f1), 10 * np.log10(f2))
    expected = 10 * np.log10((f1 + (f2 - 1) / (gain / 4)) / (f1 + (f2 - 1) / gain))
    assert loss == pytest.approx(expected, abs=1e-3)


def test_wake_time_from_a_synthetic_envelope():
    envelope = np.where(TIME < 50e-9, 0.5, 1.0)
    assert model.wake_time(TIME, envelope, 0.0) == pytest.approx(50e-9, abs=0.2e-9)
    # An envelope that starts 6 dB high is outside as well
    swapped = np.where(TIME < 50e-9, 2.0, 1.0)
    assert model.wake_time(TIME, swapped, 0.0) == pytest.approx(50e-9, abs=0.2e-9)
    assert model.wake_time(TIME, np.ones_like(TIME), 0.0) == 0.0


def test_envelope_uses_the_precharge_table_before_release():
    current = np.array([0.0, 0.007, 0.014])
    active, precharge = np.array([0.1, 3.0, 4.0]), np.array([0.1, 2.5, 3.6])
    time = np.array([0, 50e-9, 100e-9])
    _, envelope = model.gain_envelope(time, np.full(3, 0.014), 80e-9, current, active, precharge)
    assert envelope == pytest.approx([0.9, 0.9, 1.0])
    _, noise = model.noise_envelope(time, np.array([0.007, 0.014, 0.014]), 80e-9, current,
                                    [12.0, 3.0, 2.4], [12.5, 3.4, 2.8])
    assert noise == pytest.approx([3.4, 2.8, 2.4])


def test_burst_energy_adds_sleep():
    power = np.full_like(TIME, 0.02)
    energy = model.burst_energy(TIME, power, 1e-6, 10e-6, 1e-6)
    assert energy == pytest.approx(0.02 * 1e-6 + 1e-6 * 9e-6, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.burst_energy(TIME, power, 20e-6, 10e-6, 1e-6)


def test_release_is_the_fifth_gated_edge():
    assert precharge_cycles() == 3
    assert release_delay(3) == pytest.approx(79.63e-9, abs=0.01e-9)


def sequencer_copy(folder, cycles, wrapper_cycles):
    rtl = folder / "rtl"
    rtl.mkdir(parents=True, exist_ok=True)
    text = Path("rtl/wake_seq.sv").read_text()
    (rtl / "wake_seq.sv").write_text(text.replace("PRECHARGE_CYCLES = 3", f"PRECHARGE_CYCLES = {cycles}"))
    text = Path("rtl/wake_seq_cosim.v").read_text()
    (rtl / "wake_seq_cosim.v").write_text(text.replace(".PRECHARGE_CYCLES(3)", f".PRECHARGE_CYCLES({wrapper_cycles})"))


def test_release_follows_precharge_cycles(tmp_path):
    sequencer_copy(tmp_path, 5, 5)
    assert precharge_cycles(tmp_path) == 5
    assert release_delay(precharge_cycles(tmp_path)) - release_delay(3) == pytest.approx(2 * CLOCK_PERIOD)


@pytest.mark.parametrize("cycles, wrapper_cycles", [(5, 3), ("WIDTH", "WIDTH")])
def test_unreadable_or_disagreeing_precharge_cycles_fail(tmp_path, cycles, wrapper_cycles):
    sequencer_copy(tmp_path, cycles, wrapper_cycles)
    with pytest.raises(MeasurementError, match="PRECHARGE_CYCLES"):
        precharge_cycles(tmp_path)


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(MeasurementError):
        precharge_cycles(tmp_path)


# RECORDS AND NETLISTS

def write_record(folder, **changes):
    record = {"time": list(np.linspace(-20e-9, 400e-9, 50)), "envelope": [1.0] * 50,
              "nf_envelope_db": [2.7] * 50, "supply_power": [0.018] * 50, "tone_gain": 20.0,
              "tone_nf_db": 2.7, "sleep_power": 2e-6}
    record.update(changes)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.json").write_text(json.dumps(record))


def test_bursts_of_good_records(tmp_path):
    for corner in bursts.CORNERS:
        write_record(tmp_path / corner)
    assert bursts.main([str(tmp_path), str(tmp_path / "bursts.txt"), str(tmp_path / "lead.csv")]) == 0
    assert "FAILED" not in (tmp_path / "bursts.txt").read_text()


@pytest.mark.parametrize("change", [
    {"envelope": [float("nan")] + [1.0] * 49},
    {"envelope": [1.0] * 49 + [float("inf")]},
    {"envelope": [-0.2] * 10 + [1.0] * 40},
    {"envelope": [3.0] * 10 + [1.0] * 40},
    {"nf_envelope_db": [float("nan")] * 50},
    {"nf_envelope_db": [-1.0] * 50},
    {"supply_power": [0.018] * 49 + [float("nan")]},
    {"tone_gain": float("nan")},
    {"tone_gain": 0.0},
    {"tone_nf_db": -0.5},
    {"sleep_power": None},
    {"sleep_power": float("inf")},
    {"time": list(np.linspace(400e-9, -20e-9, 50))},
    {"envelope": [1.0] * 49},
    {"nf_envelope_db": None},
])
def test_bursts_reject_a_bad_record(tmp_path, capsys, change):
    for corner in bursts.CORNERS:
        write_record(tmp_path / corner, **(change if corner == "tt" else {}))
    assert bursts.main([str(tmp_path), str(tmp_path / "bursts.txt"), str(tmp_path / "lead.csv")]) == 1
    failed = [line for line in (tmp_path / "bursts.txt").read_text().splitlines() if "FAILED" in line]
    assert len(failed) == 1 and failed[0].startswith("tt")
    assert "1 corner(s) failed" in capsys.readouterr().err


def test_bursts_table_lists_a_failed_corner(tmp_path):
    for corner in bursts.CORNERS[1:]:
        write_record(tmp_path / corner)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text("{garbled")
    lines, sweep, failures = bursts.tables(tmp_path)
    assert failures == 1
    assert any(line.startswith("tt") and "FAILED" in line for line in lines)
    assert len(sweep) == 1 + 4 * len(bursts.LEADS)


def test_bursts_on_a_missing_corner(tmp_path):
    lines, _, failures = bursts.tables(tmp_path)
    assert failures == len(bursts.CORNERS)


def test_cascode_taken_from_the_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* extracted
.subckt babuwb_core in g d fb out vdd vss iref sleep_n precharge band d_hi
X1 x g vss vss sg13_lv_nmos w=12u l=0.13u pre_layout=0 rfmode=1
X2 vss g x vss sg13_lv_nmos w=12u l=0.13u pre_layout=0 rfmode=1
X3 d vcas x vss sg13_lv_nmos w=12u l=0.13u pre_layout=0 rfmode=1
X4 x vcas d vss sg13_lv_nmos w=12u l=0.13u pre_layout=0 rfmode=1
X5 bias vcas y vss sg13_lv_nmos w=12u l=0.13u pre_layout=0 rfmode=1
C1 x d 1e-13
C2 x bias 1e-15
C3 d vcas 7e-15
C4 g in 3e-15
C5 d vss 1.5e-14
C6 g bias 1.6e-14
C7 bias vdd 1e-15
C8 rf_mid fb 2e-15
C9 d_hi xband_sw 4e-15
.ends babuwb_core
""")
    text, shared, fingers = cascode_subcircuit(netlist)
    assert shared == "x" and fingers == 2
    assert "X5" not in text
    assert "C2 x vss 1e-15" in text and "C3 d vcas 7e-15" in text
    wiring = wiring_capacitance(netlist, shared)
    assert wiring == {("g", "in"): 3e-15, ("d", None): 1.5e-14, ("g", None): 1.6e-14, ("rf_mid", "fb"): 2e-15,
                      ("d_hi", None): 4e-15}


def test_cascode_taken_from_the_schematic_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt lna_core in g d fb vcas out vss rf_mid
XM1_01 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM1_02 x g vss vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_01 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XM2_02 d vcas x vss sg13_lv_nmos w=12u l=0.13u ng=1 rfmode=1
XRf d rf_mid vss rppd w=4u l=5.5u b=0
.ends lna_core
.subckt babuwb_core in g d fb out vdd vss iref sleep_n precharge band d_hi
Xamp in g d fb vcas out vss rf_mid lna_core
.ends babuwb_core
""")
    text, shared, fingers = cascode_subcircuit(netlist)
    assert shared == "xamp_x" and fingers == 2
    assert "Xamp_M1_01 xamp_x g vss vss sg13_lv_nmos" in text and "XRf" not in text
    assert wiring_capacitance(netlist, shared) == {}


def test_off_core_elements_follow_the_circuit():
    # Each inductor and the MIM of circuits/babuwb_rf.sp, by name, in the model and in its decks
    circuit = {line.split()[0][1:].lower() for line in Path("circuits/babuwb_rf.sp").read_text().splitlines()
               if re.match(r"X(L|C)\w*\s", line)}
    assert circuit == {"cm", "ls", "lin", "lg", "ld", "ld2", "lf", "lo"}
    assert circuit <= set(model.PASSIVES)
    passives = Path("benches/model/passives.sp").read_text()
    for name in model.PASSIVES:
        assert f"X{name}1 {name}1_a {name}1_b element_{name}\n" in passives
        assert f"X{name}2 {name}2_a {name}2_b element_{name}\n" in passives
    for deck in ("bias", "wake"):
        text = Path(f"benches/model/{deck}.sp").read_text()
        built = set(re.findall(r"^X(\w+) \S+ \S+ element_(\w+)$", text, re.M))
        assert {name for name, element in built if name == element} == circuit
        assert "Xcore in g d fb out vdd 0 iref sleep_n precharge 0 d_hi babuwb_core" in text


def test_every_node_of_the_model_is_joined():
    joined = {node for nodes in model.PASSIVES.values() for node in nodes} | set(model.BAND_SWITCHES)
    assert joined - {None} == set(model.NODES)
    assert set(model.PADS) <= set(model.NODES)


def test_cascode_with_unequal_fingers_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt babuwb_core in g d fb out vdd vss iref sleep_n precharge band d_hi
X1 x g vss vss sg13_lv_nmos w=12u l=0.13u
X3 d vcas x vss sg13_lv_nmos w=12u l=0.13u
X4 x vcas d vss sg13_lv_nmos w=12u l=0.13u
.ends babuwb_core
""")
    with pytest.raises(MeasurementError):
        cascode_subcircuit(netlist)


# RUNS THAT FAIL

def test_deck_with_a_token_left_fails(tmp_path, monkeypatch):
    from babuwb import model_bench
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "probe.sp").write_text("* probe\n.include @HEADER@\n.include @UNKNOWN@\n.end\n")
    monkeypatch.setattr(model_bench, "DECKS", decks)
    run = model_bench.Run(tmp_path, "header.spice", "cells.spice", tmp_path)
    with pytest.raises(MeasurementError, match="no value for @UNKNOWN@"):
        run.deck("probe")


def test_failed_simulation_fails(tmp_path, monkeypatch):
    from babuwb import model_bench
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("* broken\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\n"
                                     "write broken.raw v(nowhere)\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "DECKS", decks)
    run = model_bench.Run(tmp_path, "header.spice", "cells.spice", tmp_path)
    with pytest.raises(MeasurementError):
        run.simulate("broken", ["broken.raw"])


def test_figures_on_the_schematic_go_to_the_log_and_fail(monkeypatch, capsys):
    from babuwb import model_bench
    cases = Path("tests/cases")
    monkeypatch.setattr(model_bench, "CORE_SCHEMATIC", cases / "radio_top.sp")
    with pytest.raises(MeasurementError, match="so it is the schematic"):
        model_bench.extraction_figures(cases / "radio_schematic.spice", {"s21_error_db": 0.0125})
    output = capsys.readouterr()
    assert output.out == "" and "s21_error_db = 0.0125" in output.err
    assert model_bench.extraction_figures(cases / "radio_extracted.spice", {"s21_error_db": 0.0125}) == {
        "rf_fingers": 4, "rf_fingers_without_rfmode": 0, "s21_error_db": 0.0125}


def test_bench_without_its_environment_exits_non_zero(monkeypatch, capsys):
    from babuwb import model_bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert capsys.readouterr().out == ""
