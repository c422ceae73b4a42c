Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the plan, the
locked rows, Saghafi and Nabavi's "An Ultra-Wideband Low-Noise Amplifier for 3–5-GHz Wireless Systems" and the kit's files, with hand calculations and small nodal models.
The table keeps each fault found, the fix taken into the design, and the test or run that covers
it, with what that run showed. Runs are of the extracted core, at the corners of the locked rows,
from the clean-clone CI run of revision 4687c16 on 2026-12-24 (``.ci/run``) for the rows up to E3,
from that of revision 482fdda on the same day for the rows D1 to D9, and from that of revision
890f347 on the same day for the rows C1 to C3 and the headroom plan's B1 and B2, and from that of
revision 109433f on the same day for the rows D4, D5, D7, D8 and H4, and from that of revision
233b933 on 2026-12-25 for the rows H1, H2, H3, H5 and H6, unless another run is named. The headroom plan's B1 and B2 are findings of the review of the headroom plan, apart from
the rows B1 and B2 above them. The figures of rows R1 to E3 are those of the first release.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 22 20 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - What the run showed
   * - R1
     - 0.55 to 0.8 pF at the input with nothing to tune it, S11 near -5 dB at 5 GHz
     - binding row
     - shunt Lin of 2.2 nH at rfin
     - s11_band at every corner; S11 without Lin in the design notes
     - -8.31 dB worst (ss_hot); without Lin -3.7 dB at ss_hot (hand run of the schematic decks)
   * - R2
     - Lf with 0.5 pF of Cf resonates at 5.8 GHz, so the branch is capacitive in band
     - gain at 5 GHz
     - Cf of 2 pF; Lf and Cf resonate at 2.3 GHz
     - s21_band, flatness; branch impedance in the design notes
     - branch 393+j15, 400+j30 and 409+j42 ohm at 3.1, 4 and 5 GHz (hand calculation from the kit resistor values, Rp of 150 ohm); flatness 0.86 dB at tt on the extraction with Ld of 3.6 nH (1.33 dB with Ld of 2.4 nH), against 0.975 dB on the schematic
   * - R3
     - 10 mA gives too little gm for the feedback resistor at ss_hot
     - binding row
     - 14 mA, M1 widened to 336 um
     - s21_band and s21_mismatch at ss_hot; active_power; the gm/ID table
     - S21 11.07 dB at ss_hot; 18.01 mW at tt; table gm/ID 7.0 at ss_hot, 98 mS
   * - R4
     - k budget of 1.5 impossible; k below 1 at low frequency and near Lf's self-resonance
     - binding row
     - k budget near 1.05 to 1.2; Lin roll-off, Rp across Lf (50 ohm since the extraction), a 2 kohm shunt at the output port, rfmode=1 on M1 and M2
     - stability_k and stability_delta on 100 points a decade; spur_dbc at ff_cold
     - k 1.142 at ff_cold, Delta 0.907 at ss_cold; 1.126 at the ff_cold_wcs crossing (make crossings); the first extraction read 0.837 at tt, see the design notes
   * - R5
     - diode mirror is no drain-voltage replica of M1
     - gain margin
     - cascoded replica M3, M4 with M4's gate on vcas
     - i_core_error_pct and vds_m1_mv of the sparams bench (vds_margin_m1_mv on the schematic)
     - error 0.9 to 3.9 % over corners (ff_hot worst); on the schematic M1's margin over vdsat was 29 mV at ss_cold; the extracted devices cannot be probed for vdsat, so the bench now prints M1's drain voltage (vds_m1_mv), 239 mV at ss_cold
   * - R6
     - mirror ratio of 40 gives 4.4 to 4.8 % sigma
     - binding row
     - N of 14, M3 two 12 um fingers (2.9 um2)
     - mirror_mismatch and s21_mismatch, 20 samples
     - sigma/mean 1.97 %; S21 12.24 dB worst sample
   * - R7
     - clocked flops draw 5 to 10 uA in sleep; a d_cosim bench cannot see it
     - binding row
     - kit clock gate ahead of the flops, flops cleared while enable is low; sleep bench on the synthesised cells at transistor level
     - sleep_current at ff_hot; design note with and without the clock gate
     - 3.26 uA with the gate, on the routed netlist of kit cells, each from its extracted layout (3.01 uA on the Yosys netlist before the flow added its buffers); 10.1 uA with the gate replaced by a buffer (hand run on the schematic)
   * - R8
     - a short drop of enable after ready brings ready back with no precharge
     - function
     - enable low clears the synchroniser and counter asynchronously
     - the sequencer bench (Verilator, against a reference model) and the reset test (Icarus); the planted fault that clears the flops by rst_n alone; ``make seq-check``; ready_ns of the wake bench; ``make rewake`` and ``make reset-case`` on the extracted core
     - sequencer bench 168774 checks, 0 failures, with drops of 1, 5, 20 and 40 ns at four clock phases in every step of the wake; the planted fault read 31105 failures (``signoff run --only faults``); reset test 0 unknown outputs in 590794 samples; self-check 3251 checks, 0 failures, with drops of 0.1, 1, 5, 20 and 40 ns at six clock phases; ready_ns 80 ns at every corner; make rewake: ready back 74.5 ns (4.65 periods) after the re-enable, tone back within 0.5 dB at 74.6 ns; make reset-case: ready back 80.0 ns after the release (runs/rewake.txt, runs/reset_case.txt)
   * - R9
     - wake budget left out the synchroniser
     - binding row
     - budget counts 4 to 6 periods; enable just after a rising clock edge
     - wake_time at every corner
     - 19.7 ns at tt, 79.6 ns worst (ff_hot), where the dip at the release exceeds 0.5 dB; the dip follows the tone's phase at the release, so any corner can read the release time (design notes, mode cases)
   * - R10
     - CPU budget did not add up; extraction multiplies the wake bench
     - CI time
     - 400 ns wake transient, fingers of 28, one instance a finger already in the schematic; bench minutes from the extracted runs
     - CI wall time and longest run in the README
     - CI on a fresh clone 576 s wall, 33 CPU minutes, with the model, the sequencer's benches and flow, and all four faults; longest run the wake bench at ss_hot on the extraction, about 417 s (267 s and 248 s on the schematic)
   * - R11
     - tone gain against the voltage at rfin is off by 20 log of 1 + S11
     - measurement
     - gain taken against the source's EMF of 20 mV
     - pytest: wake measurement on a resistive attenuator
     - tone gain equals the attenuator's S21 within the test's 0.05 dB (168 passed in the CI run)
   * - R12
     - a transient stopped by "timestep too small" reads as a good run
     - measurement
     - every reader checks the stop time and the sweep grid
     - pytest: truncated, garbled and missing raw files
     - each one fails, as the tests require (168 passed in the CI run)
   * - B1
     - the models configuration would keep reading the schematic core once it is drawn
     - binding rows
     - babuwb_core is the listed cell with its layout; the post of sparams, noise, wake and iip3 fails unless the run's core is the extraction
     - every row of the sign-off run; pytest (tests/test_netlist.py)
     - closed: every transistor row met on the extraction, status "met" in the table; ``signoff sim ... noise --schematic`` fails with "it is the schematic and not the extraction"
   * - B2, E3
     - extraction can lose rfmode=1 and with it the gate resistance noise
     - binding row
     - signoff gives rfmode=1 to an extracted MOS whose gate net carries an rfmode=1 device in the schematic; the bench posts count those transistors against the schematic
     - rf_fingers and rf_fingers_without_rfmode of sparams, noise, wake and iip3; pytest with a finger stripped of rfmode
     - closed: 60 of 60 fingers of M1 to M4 keep rfmode=1 in every run; the stripped case fails as it must
   * - B3
     - a log grid misses both band edges, where S21 and S11 are worst
     - binding rows
     - band figures from a linear sweep of 96 points, 3.1 to 5.0 GHz, both ends included; the figure function fails without them
     - sparams bench; pytest grid tests
     - band.s2p runs from exactly 3.1 to 5.0 GHz; a band file with either end line removed fails (pytest)
   * - E1
     - with an empty HOME and a system-only PATH, pip refuses to install into the distribution's python3, so make and .ci/run stop
     - CI
     - packages in a virtual environment under build/venv, used by the Makefile, the bench posts and .ci/run, which installs python3-venv
     - ``.ci/run`` on a fresh clone with an empty HOME and PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin
     - passed (README)
   * - E2
     - ss at 125 C and 1.14 V with bcs passives read S21 9.55 dB on the schematic, and layout would take the margin
     - binding row
     - the bcs Rf against the least gm, and a gain tilted toward 5 GHz; Ld raised from 2.4 to 3.6 nH, with Rp and Rsh set for k on the extraction
     - ``make crossings`` on the extracted core (runs/crossings.txt)
     - 9.85 dB on the first extraction, 9.99 dB with Ld of 2.7 nH, 10.36 dB with 3.6 nH; every binding row met at the six crossings
   * - D1
     - the four ptap1 strips of the substrate ring are joined to nothing and open at the corners; LVS and LU.b pass because the substrate is one net
     - noise coupling
     - one closed tap ring with Metal1 to Metal5 all round, via stacks at most 8 um apart, joined to vss by the vss bus and a Metal5 strap
     - ``make layout-rules`` (run by ``make test``): ring_closed, ring_floating_ties, ring_stack_gap_max_um; pytest cases of an open corner, a ring with no metal to vss and stacks 12 um apart
     - one piece, closed around every device, no floating tie, 512 joins, largest spacing 6.94 um against 10 um
   * - D2
     - M1's source bars carry 2.7 mA/um against 2 mA/um, a drain bar has 16 Via3 cuts for 7 mA, each half of M1's gate has one Via1; extraction is capacitance only, and 0.5 ohm in M1's source costs 0.6 dB of S21
     - reliability, gain
     - source and drain bars stacked on Metal3 to Metal5, x bars to TopMetal1, vss and d ports on plates at the columns, via arrays on every gate side and DC cut
     - ``make layout-rules``: density of each metal level and current of each cut at 15 mA with 25 % margin, path resistance from the tech LEF's sheet resistance; S21 against source resistance on the schematic (design notes)
     - densities 0.25, 1.32, 1.19, 0.89 and 1.39 mA/um on Metal1 to Metal5 against 0.8 and 1.6; at most 0.15 mA a Via2 cut against 0.32; M1's source path 0.059 ohm and M2's drain path 0.067 ohm against 0.1 (0.175 and 0.204 ohm with the cuts at 9 ohm, which no simulation holds); 0.12 dB of S21 for each 0.1 ohm in M1's source
   * - D3
     - vcas from a divider at 0.85 of vdd: M4 in triode at ff_hot with the core 3.9 % above 14 times the reference, M1 27 mV above vdss at ss_cold
     - gain margin, mirror accuracy
     - vcas from a replica of M2 on 4.9 kohm of rhigh, fed by a PMOS mirror of an 80 uA share of bias and opened in sleep; M4's fingers 15 um
     - project row i_core_error at every corner; ``make headroom`` on the schematic; ``make crossings``; the wake bench at every corner
     - core current error -0.73 to +0.43 % at the corners, -1.39 to +0.27 % at the crossings; M1 127 mV above vdss at ss_cold, M4 44 mV above at ff_hot (runs/headroom.txt); wake 20.4 ns at ss_cold. The least S21 moved to ff_hot, where M1 sits 7 mV above vdss, and the crossing ss_hot_bcs reads 9.40 dB against 10.36 dB before; k at 20 GHz falls with M1's drain voltage, 1.059 at ss_cold (design notes)
   * - D6
     - the sleep row leaves out 1.32 uA leaking into iref through the open reference switch; the sum at ff_hot is 4.58 uA
     - binding row in substance
     - the sleep bench prints the sum of supply and reference pin; reference NMOS stacked, PMOS at 0.26 um
     - project row sleep_current_total at ff_hot; ``make sleep-legs``
     - 3.86 uA at ff_hot on the extraction (3.48 uA of supply, 0.38 uA into iref); by leg on the schematic: reference switch 0.38, clock gate, cells and buffers 1.77, replica leg 0.45, rest of the core 1.10 uA (runs/sleep_legs.txt)
   * - D9
     - M3 is its own device between guard rows, so both its fingers sit at diffusion edges while most of M1's are interior
     - mirror accuracy
     - one 30-finger run of M1's 14 fingers, M3's two and M1's other 14, its gate ring cut so M3's gate is tapped to bias, dummies at both ends
     - mirror_mismatch, 20 samples; LVS; doc/figures/layout.png
     - sigma/mean 2.32 % against 3.3 % (1.97 % before, the change coming from the new bias, since the kit's mismatch model draws each device alone and sees no placement); LVS matches 28 fingers of M1 and 2 of M3; the stress and well-proximity effects of the finding are not in any simulated figure
   * - C1
     - M1 runs at the edge of saturation hot: ``make headroom`` put it 7 mV above vdss at ff_hot and 66 mV at ss_hot; on the extraction at the ss, bcs, 1.14 V, 125 C crossing its drain sat at 223 mV, under vdss, with S21 9.40 dB and NF 4.29 dB
     - gain and noise margin
     - M4's drain shift (Rs of rsil carrying 0.3 mA that Mt returns to M3); vcas from Mc over Rc on Me, a triode replica of M1 with M1's gate; Mrc's gate on ref, Mpd and Mpo at 0.4 um; the reference switch PMOS at 200 um; M1's sizing comment from a table case at VDS 0.33 V
     - ``make headroom`` (schematic, five corners and six crossings); the bars of ``make crossings`` at ss_hot_bcs; i_core_error, s21_band, nf_band and wake_time at every corner; sleep_current_total and ``make sleep-legs``
     - M1 78 to 124 mV above vdss, M4 at least 52 mV above its own (ff_hot) (runs/headroom.txt); on the extraction M1's drain 271 mV (ss_cold) to 357 mV (ff_hot), and 326 mV at ss_hot_bcs with S21 10.54 dB and NF 3.89 dB (runs/crossings.txt); least S21 11.06 dB (ff_hot), greatest NF 3.74 dB (ff_hot), core current error -0.50 to +0.83 %; wake_time 17.1 ns at ss_cold and 79.5 ns at ff_hot, where the release of finding D5 still sets it; sleep sum 3.99 uA at ff_hot against 3.86 uA before
   * - C2
     - k falls below 1 just above the locked sweep: 0.843 at 28.8 GHz at ss_cold on the extraction, \|Delta\| 0.937
     - out-of-band oscillation with a pad and bond wire
     - a series RC damper from out to vss (Rdamp 50 ohm of rppd, Cdamp 51 fF of cmim), drawn right of Cout; the cause was found in the 117 fF from d to x around M2, by runs that changed one element at a time (design notes, "Runs behind finding C2")
     - project rows stability_k_40 and stability_delta_40 on the sparams_wide bench, 0.1 to 40 GHz, at every corner on the extraction; the same bench in ``make crossings``
     - k_min 1.157 (ss_cold) to 1.210 (ff_hot), each between 6.2 and 6.5 GHz, \|Delta\| at most 0.923 (ff_hot); at the crossings k_min at least 1.153 (ff_cold_wcs) and \|Delta\| at most 0.923
   * - C3
     - the path-resistance gate counted metal alone: 0.059 and 0.067 ohm gated, 0.175 and 0.204 ohm with the cuts printed but not gated
     - gain (about 0.2 dB that no simulation holds)
     - the rule script gates each path with the ITF's cut resistance, and a figure listed in signoff/pending prints as open; Via2 of the 14 mA strips at 0.22 um, vss and d bars widened, x bars joined by TopMetal1 plates
     - ``make layout-rules`` (run by ``make test``); pytest cases of a path that passes on metal and fails with its cuts, and of an open figure and a stale one
     - 0.142 ohm (M1's source) and 0.158 ohm (M2's drain) against 0.1 after three recorded attempts, so both stand in signoff/pending with their figures; the PCell's single row of Via1 and the one row of Via2 in each strip give 0.06 to 0.07 ohm of it (design notes, "Path resistance with the cuts (C3)")
   * - B1 (headroom plan)
     - a follower level shift for M4 lifts the reference pin over the supply: 1.25 to 1.45 V needed cold against a ceiling of 0.89 V
     - binding row in substance (core current collapse)
     - no follower; a resistive shift growing from about 80 mV cold to 160 mV hot, and the pin's ceiling checked at 1.14 V
     - pin_mv and pin_margin_mv of ``make headroom`` at the five corners and six crossings
     - the pin at least 30 mV under vdd less 0.25 V (ss_hot, 1.14 V; 33 mV at ss_cold), 718 to 860 mV over all eleven
   * - B2 (headroom plan)
     - vcas near the supply leaves no room for M4 and the pin at ff_hot
     - gain margin, mirror accuracy
     - M1's drain in a window 75 to 125 mV above vdss rather than as high as the supply allows
     - m1_margin_mv and m4_margin_mv of ``make headroom``; the crossing bars of ``make crossings``
     - M1's margin 78 to 124 mV, M4's at least 52 mV; S21 10.54 dB and NF 3.89 dB at ss_hot_bcs, against the plan's 10.3 dB and 4.0 dB
   * - D4
     - the clock gate stayed open while ready was high, so the flops and clock tree toggled at 62.4 MHz in reception; the 64th harmonic, 3993.6 MHz, lies in the band, and the sequencer shared vdd with the amplifier
     - in-band spur
     - the gate's enable is awake and not done, so it closes at the edge that raises ready; the sequencer and its switch buffers on a supply pin of their own, vdd_seq, after two decap attempts (a full decap fill over the sleep row, 81 decaps 1 dB short of the row)
     - the sequencer bench's count of gated edges while ready (gated_edges_in_ready); project row spur_in on the spur bench (whole macro at transistor level, each supply pin behind 1 nH and 0.5 ohm) at tt; sleep_current_total at ff_hot
     - no gated edge in ready (5751 with the earlier RTL, in a scratch copy); the spur at the input -135.78 dBm against -100 (-82.64 dBm with the gate open and -98.09 dBm with it closed on a shared vdd, design notes); sleep sum 3.97 uA; the bench's vss is ideal, so a shared ground bond and the substrate are not in the figure
   * - D5
     - with all of Rbias shorted the mirror's 1/gm sat on the RF gate, the tone read 0.3 to 0.8 dB low through the precharge, and the release left a step under 1 ns long whose depth followed the tone's phase, so wake_time read 80.5 ns at tt and 79.5 ns at ff_hot
     - wake figure
     - Rbias in two pieces, the precharge shorting only Rbias1 (1.54 kohm) and leaving Rbias2 (0.45 kohm) at the gate; the wake envelope as I/Q over one tone period with a running median over five
     - project rows wake_time_fast (at most 40 ns, every corner) and wake_time_phase (tt, tone delays of 0, 62.5, 125 and 187.5 ps); tests of the envelope with a step shorter than a period at four phases; ``make rewake`` and ``make reset-case``
     - wake 26.1 (tt), 37.4 (ss_cold), 31.8 (ss_hot), 19.5 (ff_cold) and 16.4 ns (ff_hot); 26.06 to 26.10 ns at the four delays; the tone at most 0.15 dB low during the precharge and no step at the release in the five-period median (design notes, runs of the branch); over single tone periods the release kick can lie outside 0.5 dB at every corner, following the tone's phase (datasheet, Modes); re-wake and reset back within 0.5 dB at 21.0 and 26.8 ns (runs/rewake.txt, runs/reset_case.txt)
   * - D7
     - the sensitivity loss kept the settled NF through the wake
     - loss figure (about 0.03 dB at tt)
     - NF at each bias point and in precharge from block runs of the extracted core, carried through the loss at each instant
     - ``make bursts`` (runs/bursts.txt, runs/sensitivity_lead.csv); test_noise_rise_for_a_quarter_of_the_preamble in tests/test_model.py, a raised NF over a quarter of the preamble against its loss by hand
     - a 1 us preamble with no lead loses 0.039 (ff_hot) to 0.080 dB (ss_cold); an 80 ns lead removes it at every corner; on the core with the whole short the NF rise had added 0.014 to 0.030 dB (design notes)
   * - D8
     - a dropped conjugate or a flipped noise temperature passed all model tests; the model's NF was compared with nothing; its release was a constant; a NaN record gave a loss of inf and exit 0
     - model trust
     - a lossy reactive ladder tested against F = 1 + (T/T0)(1/GA - 1) and a lossy element against 2kT(Y + Y^H); the model's NF against the noise bench's circuit on the model's grid; the release from PRECHARGE_CYCLES in the RTL; every non-finite or out-of-range record refused with exit 1; Rbias in the model as its two drawn pieces with the capacitance between them
     - tests/test_model.py; project rows model_nf and model_nf_precharge at every corner; a scratch copy with five precharge cycles
     - each slip in a scratch copy of the model fails the ladder test (design notes, "Noise path tests"); model NF within 0.021 dB active and 0.023 dB in precharge against 0.3; five cycles moved the model's release from 79.63 to 111.68 ns at ff_hot
   * - H4
     - a separate precharge current leaves a DC step of I times Rbias at the release, so it cannot meet the 0.5 dB envelope within 40 ns
     - wake figure
     - no precharge current; the partial short of D5, whose release moves no DC since no DC current flows in Rbias2
     - wake_time_fast at every corner and wake_time_phase at tt
     - as D5: 37.4 ns at worst (ss_cold), the slow corners 10 to 20 ns later than with the whole short since the gate settles through Rbias2
   * - H1
     - the off high-band switches on the ports pull the drain resonance from 4.8 toward 4.2 GHz; S11 at 5 GHz near -6.4 dB at ss_hot
     - binding row
     - the low band retuned with the off branches and the ladder in place, Coff from the kit's models and the extraction; Msd cut from 400 to 200 um once drawn, because its off capacitance and 86 fF of wiring on sw detuned the low band (design notes, "High-band setting", attempts 4 and 5)
     - every locked row in the CI run; ``make crossings`` (runs/crossings.txt) for the ss, bcs, 125 C crossing
     - every locked row met: S11 -8.63 dB at worst (ss_hot), S21 10.92 dB (ff_hot), NF 3.76 dB (ff_hot); at the crossing S21 10.42 dB and NF 3.90 dB against the bias headroom's 10.3 and 4.0 dB; with the 400 um switch drawn, s21_band had read 8.06 dB at ss_hot
   * - H2
     - a switch at the input costs 1 dB of NF at 6 GHz, and one shunt resonator gives -7.4 dB at both edges of a 1.77 to 1 band
     - high-band rows
     - no switch at the input; one fixed ladder from the pad (shunt Cm, series Ls, shunt Lin, series Lg) for 3.1 to 10.6 GHz, off the core
     - nf_high_band and s11_high_band at every corner; the low-band rows with the ladder in place
     - NF at most 4.65 dB (ff_hot) and S11 at most -8.31 dB (ss_hot) in the high setting; low-band NF 3.76 dB with the ladder in place
   * - H3
     - Ld of 3.6 nH with Ld2 of 1.0 nH resonates the drain at 10.7 GHz, not near 8 GHz
     - high-band S21
     - Ld2 of 2.1 nH behind the 3 pF MIM; with Sd on, the series resonance of Ld2 and the MIM lies near 2 GHz
     - s21_high_band and stability_k_high at every corner
     - S21 at least 9.60 dB (ff_hot) in the high setting; k at least 1.30 over 0.1 to 20 GHz and above 1.54 from 1 to 4 GHz, where the series resonance sits at 1.86 to 2.09 GHz (the CI run's sparams_high Touchstone files)
   * - H5
     - the sleep row had no room left for the replica's off path, the band drivers and the switches' gate current
     - sleep row
     - each new leg held at ff_hot; the sum of supply and reference pin a project row in both settings
     - sleep_current_total at ff_hot with band at 0 and 1
     - 3.983 uA with band low and 4.049 uA with band high against 5 uA; the block adds about 0.02 uA off and 0.066 uA more on (design notes)
   * - H6
     - a two-inductor input match reaches only -6.4 dB of S11 at 10.6 GHz
     - high-band S11
     - a third-order ladder with a shunt MIM at the pad, fitted on a cascade of the core's two-port for S11, S21 and NF in both settings at once, with the amplifier's fitted noise parameters
     - s11_high_band at every corner
     - two inductors alone gave at best -6.5 dB at 10.6 GHz with S21 short of 9 dB (attempt 1); the ladder gives S11 at most -8.31 dB (ss_hot) with S21 at least 9.60 dB

Lesser points
-------------

- With Lin the NF at ss_hot reads 3.81 dB against the hand figure of 4.3 dB, so the noise bench at
  ss_hot was watched first.
- The kit's sg13_lv_nmos carries gate resistance and its noise only with rfmode=1. Its offset part
  is 40 ohm on every instance, which the design notes describe.
