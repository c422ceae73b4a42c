# babuwb

babuwb is a duty-cycled wideband LNA hard macro on IHP SG13G2 for the 3.1 to 5.0 GHz band of an
automotive UWB ranging receiver. It is a cascode shunt-series feedback amplifier that sleeps at a few
microamps and wakes to full gain within 200 ns of its enable edge. The supply is 1.14 to 1.26 V over
-40 to 125 C.

```
 rfin ─┬─ Cin ─┬─ g ── M1 ── x ── M2 ──┬── d ── Ld ── vdd
       Lin     │       (28 fingers)    │    └─ Cout ── rfout
       │       └─ Lf‖Rp ─ fb ─ Cf ─ Rf ┘
      vss
 iref ── reference switch ── bias = M3/M4 (cascoded replica, N = 14) ── Rbias (shorted in precharge) ── g
 vdd ── divider switch ── Rtop ── vcas (M2 gate, Cbyp) ── Rbot ── vss
 clk, rst_n, enable ── wake_seq (clock gate, synchroniser, counter) ── kit buffers ── sleep_n, precharge ; ready
```

In sleep the switches ground both gates and open the reference input and the divider. On the
enable edge the bias starts at once, with Rbias shorted so that the 1 mA reference charges the
input gate in a few nanoseconds. The sequencer releases the precharge after 4 to 6 periods of the
62.4 MHz clock and asserts ready.

## Blocks

| File | Block |
|---|---|
| circuits/lna_core.sp | M1, M2 finger by finger, Rf, Cf, Rp, Cin, Cout |
| circuits/bias_mirror.sp | M3, M4, Rbias |
| circuits/cascode_bias.sp | Rtop, Rbot, Cbyp |
| circuits/wake_switches.sp | sleep clamps, reference, divider and Rbias switches, local inverters |
| circuits/babuwb_core.sp | the four blocks above, with wire loads (the part to be drawn) |
| circuits/inductor.sp | lumped inductor, Q of 10 at 4 GHz, substrate capacitance at each end |
| circuits/babuwb_rf.sp | the core with Lin, Ld and Lf |
| rtl/wake_seq.sv | wake sequencer |
| babuwb/ | measurement code called by the benches |

Sizes come from the gm/ID and fT table in tables/sg13_lv_nmos.csv (`make tables`). The design
notes in doc/design_notes.rst record each failure met and each change to the starting sizes, and
doc/design_review.rst the faults found in the plan with the runs that cover them.

## Results

All figures are from the schematic netlists with wire loads, since the core is not drawn yet. They
come from the `.ci/run` of 2026-12-23 on a fresh clone of this revision's first commit, with an
empty HOME (its table is build/signoff/babuwb/spec/table.md), at the corners of
signoff/babuwb.limits.toml. A full `make signoff` in the work tree the same day gave the same
figures.

| Row | Limit | Worst | Where |
|---|---|---|---|
| S21 over 3.1 to 5.0 GHz | at least 9 dB | 10.24 dB | ss_hot |
| S11 over 3.1 to 5.0 GHz | at most -7 dB | -8.30 dB | ss_hot |
| NF over 3.1 to 5.0 GHz, .noise | at most 5 dB | 3.81 dB | ss_hot |
| Rollet k, 0.1 to 20 GHz | above 1 | 1.186 | ff_cold |
| \|Delta\|, 0.1 to 20 GHz | below 1 | 0.814 | ss_cold |
| Tone gain at 4 GHz, whole circuit with the sequencer, tt | at least 9 dB | 12.45 dB | tt |
| Tone gain at 4 GHz, every corner | at least 9 dB | 11.18 dB | ss_hot |
| Wake time | at most 200 ns | 80.0 ns | ff_hot |
| Sleep current | at most 5 uA | 2.86 uA | ff_hot |
| Active power, supply and reference | at most 24 mW | 18.03 mW | tt |
| S21, 20 mismatch samples | at least 9 dB | 11.43 dB | tt |
| Mirror current, sigma over mean, 20 samples | at most 0.033 | 0.0236 | tt |
| Flatness (stretch) | at most 1 dB | 0.975 dB | tt |
| IIP3 (stretch) | at least -10 dBm | +3.48 dBm | tt |

The model, the sequencer's own bench, reset test and flow, the layout and the planted faults are
not built yet. They stand in signoff/pending, which CI prints, so the sign-off verdict is
SIGNOFF OPEN.

That CI run took 267 s of wall time on 8 cores, pytest and the sequencer self-check included, and
20 CPU minutes. Its longest single run was the wake bench at ff_hot, 248 s.

## Running

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt, the
d_cosim library of the sequencer, its kit-cell netlist):

```
make typical   # the whole circuit at tt: sparams, noise and wake, with their figures
make test      # the sequencer self-check in Icarus and the measurement tests in pytest
```

`make signoff` runs every bench at every corner of the specification, and `make iip3` runs the
two-tone bench and records its result in runs/iip3.txt.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines. It judges the
benches against the locked rows in signoff/babuwb.limits.toml. Only SIGNOFF PASS on its last line
is signed off. CI (`.ci/run`) runs `make test`, then `signoff run` on each configuration in
signoff/, and fails on a FAIL or ERROR verdict.

Other tools used as installed: ngspice 45 with XSPICE d_cosim, Verilator, Yosys, Icarus Verilog
and the IHP SG13G2 PDK under PDK_ROOT.
