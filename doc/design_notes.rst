Design notes
============

These notes keep each failure met while babuwb was brought up, with its cause and its fix, and each
change to the starting sizes with its reason. Figures name the run that made them. "signoff sim"
runs are from the project root, at the corner given. Up to the drawing of the core they simulated
the schematic with wire loads, and since then the extracted core.

Failures and fixes
------------------

Noise figure of 5.6 to 6.4 dB at tt
   The first noise run (``signoff sim signoff/babuwb.toml noise --corner tt``) read 5.6 dB at 5 GHz and
   6.4 dB at 3.1 GHz against a budget of 3.0 dB. The per-device noise of ``.noise`` put 60 % of the
   output noise in the gate resistance of M1. The kit's RF model (``rfmode=1``) adds its gate offset
   resistance ``rgo`` of 40 ohm to every instance and divides only the sheet part by the finger count,
   so a 28-finger M1 written as one instance had about 41 ohm in series with its gate. An AC probe of
   the real part of the gate impedance read 81 ohm for one 12 um finger, 61 ohm for two and 41 ohm
   for 28, independent of width. We now write M1, M2, M3 and M4 finger by finger, as the extracted
   netlist will give them. NF fell to 2.8 dB at tt and 3.8 dB at ss_hot.

Tone gain short of the budget with the starting sizes
   With M1 as 28 fingers of 8.5 um at 14 mA the sizing table gives gm/ID 7.3 at tt and 6.1 at
   ss_hot, so gm is 102 and 85 mS, well short of the 130 mS that equation (5) of "An Ultra-Wideband Low-Noise Amplifier for 3–5-GHz Wireless Systems" (section II)
   asks for. S21 read 9.1 dB at 3.1 GHz at tt. We widened the fingers to 12 um (336 um in all,
   41.7 uA/um), which gives gm/ID 8.2 at tt and 7.0 at ss_hot, and chose Rf from a sweep of S21
   against S11 at tt, ss_hot and ff_cold.

Reference current 12 % low
   The first operating point had 0.88 mA into the mirror. The reference switch dropped 130 mV and
   the bench's PMOS mirror then ran out of compliance. The switch was widened to 40 um NMOS and
   80 um PMOS, and the bench mirror to 200 um of 0.5 um length. The reference now reads 0.98 mA at tt
   and 0.94 to 1.01 mA over corners.

Cascode gate 45 mV low
   vcas read 0.97 V in place of 1.02 V at tt because the 4 um divider switch dropped 50 mV at
   100 uA. It is now 20 um.

No Touchstone file from wrs2p
   ngspice's wrs2p writes nothing and prints "No Rbase vector given" after an ``sp`` analysis, which
   makes no Rbase vector. The sparams deck sets ``let Rbase = 50`` before each wrs2p.

Timestep too small at the first step of the wake run
   With the d_cosim sequencer in the deck, ``tran 2p 400n 0 10p`` stopped at 20 fs on the reference
   source's branch. ``tran 10p 400n`` runs, with the same 10 ps step limit.

Wake run twice as slow with d_cosim
   ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present. The wake run at tt had not
   finished after 8 minutes. The 10 ps step limit already bounds the error at 4 GHz, so the deck
   sets ``xtrtol=7``, and the run takes 3.5 minutes.

Clock gate toggling above its sleep budget
   The synthesised sequencer draws 0.74 uA at tt and 1.32 uA at ff, 125 C, 1.26 V with the clock
   running, against 0.5 uA budgeted for the clock gate and cell leakage. The inverters of
   sg13g2_lgcp_1 toggle with the free-running clock. The whole macro still reads 2.87 uA at ff_hot
   (sleep bench), inside 5 uA. Stopping the toggle with a gate ahead of the clock gate would let part
   of a clock pulse through when enable rises while the clock is high, so it was not added.

Drawing the core
----------------

layout/babuwb_core.py draws babuwb_core from the kit's PCells. The input column is one rfnmos run of
30 fingers between two dummy fingers: 14 fingers of M1, the two fingers of M3 and 14 more of M1. The
run is flattened and its gate ring cut on both sides above the 14th and the 16th finger, so that
M3's gate is tapped to bias and M1's two parts to g. M3's outer strips are shared vss strips and its
middle strip is y, which leaves through Metal3 islands in the x slots and a Metal4 row (where the x
bars keep only Metal5 and TopMetal1) and runs down the gap on Metal2 to M4. The cascode column holds M2's 28 fingers between dummies, with M4 below them on
a guard ring of its own. M4's device has three 10 um fingers: M4's two, whose drain strip is ref,
and Mt, whose drain strip is bias. Strips run along x, and four bar slots cross each device: vss and x
alternate in the input column, x and d in the cascode column. The vss and d bars are Metal3 to
Metal5, 2.8 to 3.8 um wide, and end in stacked plates under the column (vss) and above it (d), which
carry the vss and d ports. The x bars, 1.6 to 1.8 um wide, are stacked to TopMetal1, and TopMetal1
alone joins them: a plate over the gap and a plate over each column across the vss or d bars
between them. Each strip of the 14 mA path takes its Via2 at V2.b's 0.22 um, since a strip holds a
single row. Rs (rsil) stands beside Rbias. The replica of the
cascode bias stands right of the cascode column, with its NMOS in a row under the PMOS pair: Mr,
Mrc, Mc and the triode replica Me, with Rc of rhigh beside them. The
switches stand in a row below the columns, and each of their terminals rises on Metal3 to a Metal4
track of its net. The four MIMs surround the columns, Rbias and Rp sit beside the gate buses, and
each resistor has a shorted dummy on both sides. A closed ring of substrate taps encloses
everything. It carries Metal1 to Metal5 all round, with a via stack from Metal1 to Metal5 at most
8 um apart, and meets vss in metal twice: the vss bus on Metal4 at its right side and a Metal5 strap
from the vss plate at its bottom side.

The ports of the 14 mA path are labelled as below (Metal5, coordinates in um from the core's
origin at M1's column).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Label at
     - On
   * - vss
     - Metal5
     - (5.89, -0.20)
     - the plate under the input column that joins M1's source bars
   * - d
     - Metal5
     - (25.09, 27.54)
     - the plate above the cascode column that joins M2's drain bars

``make layout-rules`` (scripts/layout_rules.py, run by ``make test``) measures the 14 mA path from
the GDS at 15 mA, above the ff_cold core current of 14.0 mA, against the tech LEF's DC densities
with 25 % margin. It solves each net's metal on a 0.1 um grid, with each finger's current injected at
its strip's contacts, and takes the density as the current across each cut line of a wire over the
line's length. The run of the committed layout reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
     - Limit
   * - Density, Metal1 / Metal2 / Metal3 (mA/um)
     - 0.30 / 1.56 / 0.88
     - 0.8 / 1.6 / 1.6
   * - Density, Metal4 / Metal5 / TopMetal1 (mA/um)
     - 0.66 / 1.35 / 1.28
     - 1.6 / 1.6 / 12
   * - Current a cut, Via1 / Via2 / Via3 / Via4 / TopVia1 (mA)
     - 0.06 / 0.15 / 0.08 / 0.08 / 0.47
     - 0.32 (TopVia1 1.12)
   * - M1's source path, metal alone / with the cuts (ohm)
     - 0.048 / 0.142
     - 0.1 with the cuts (open in signoff/pending)
   * - M2's drain path, metal alone / with the cuts (ohm)
     - 0.050 / 0.158
     - 0.1 with the cuts (open in signoff/pending)
   * - Substrate ring: pieces, floating ties, largest spacing of its via stacks
     - 1, 0, 7.49 um
     - 1, 0, 10 um

The gate counts each cut at the ITF's typical RPV, 9 ohm for Via1 to Via4 and 2.2 ohm for TopVia1
(finding C3; until the headroom repair it gated the metal alone and printed the cuts). Both paths
stand above 0.1 ohm and are listed open; "Path resistance with the cuts (C3)" below gives the
attempts. Extraction is capacitance only, so this is not in any simulated figure. From the source
resistance table below, 0.142 ohm in M1's source would cost about 0.17 dB of S21, which the margin
of s21_band at ss_hot covers.

k below 1 on the first extraction
   The first sparams run on the extracted core (``signoff sim signoff/babuwb_core.toml sparams
   --corner tt``) read k_min 0.837 at 14.5 GHz and flatness 1.47 dB, against 1.19 worst on the
   schematic. Two causes were found by editing copies of that run's netlist. Deleting every wiring
   capacitor raised k_min to 1.095, and deleting the 115 fF from d to x alone to 1.031. That
   capacitance bypasses M2: most of it lies between the interleaved source and drain strips of M2,
   and the rest where the Metal4 plate of x crossed M2's drain bars. Setting pre_layout=1 on the
   extracted devices, which gives back the schematic's gate resistance, raised k_min to 1.168. We
   moved M2's drain bars to one side of the column, away from the x plate (115 to 109 fF), and cut Rp
   from 150 to 50 ohm (rppd w 4 um, l 0.5 um), which damps Lf and the input above 8 GHz with no loss
   in band. A shunt resistor at the output port was also tried: 500 ohm gave k_min 1.20 at ff_cold
   but cost 0.4 dB of S21 and of S11 at every corner, so it was not kept. With Rp at 50 ohm the same
   netlists read k_min 1.10 to 1.18 over the five corners.

k below 1 at the fast, cold crossing
   The first crossings run on the extracted core (``make crossings``, sparams) read k_min 0.986 at
   20 GHz at ff transistors with wcs passives, -40 C and 1.26 V, a case the locked corners leave out.
   k fell toward 20 GHz at every cold corner (1.10 at ss_cold). A smaller Rp did not help there
   (33 ohm gave 1.011). A shunt resistor at the output port, as in section III.A of "An Ultra-Wideband Low-Noise Amplifier for 3–5-GHz Wireless Systems",
   did: 2 kohm from out to vss (Rsh, rppd w 0.5 um, l 3.6 um, in the core beside Cout) raised k_min
   to 1.13 or more at all eleven corners and crossings, for 0.1 to 0.2 dB of S21. These figures come
   from copies of the crossings and sign-off runs' netlists with the shunt added, run by hand.

k below 1 near 29 GHz (C2)
   The sparams_wide bench sweeps the extracted core from 0.1 to 40 GHz, the decade grid of the
   locked rows to 20 GHz and 100 MHz steps above it. Its first run (``signoff sim
   signoff/babuwb.toml sparams_wide --samples 0 -j 2``) read k_min 0.843 at 28.5 GHz at ss_cold
   and 1.087 at 29.4 GHz at ff_cold, with delta_max 0.937. The same bench at the crossings read
   0.730 at 29.9 GHz at ff_cold_wcs and 0.981 at 28.8 GHz at tt_cold. At 28.5 GHz at ss_cold
   S22 is -0.01 dB and S21 -12.0 dB, so the output port is nearly lossless there and k rests on
   the phase of S12 S21 against S11 S22. Runs that changed one element at a time, under "Runs
   behind finding C2" below, found the cause in the 117 fF from d to x that the layout places
   around M2. Removing that capacitor alone took k at 28.5 GHz to 3.86. The pads and Cin do not
   move k at all, and Cf, Lf and Cout move it by under 0.03. Rf, Rp and Rsh set how much loss
   holds it up. A smaller Rsh would have cost 0.22 dB of S21 at ff_hot to cover ff_cold_wcs, so we
   added a series RC from out to vss (Rdamp, rppd w 4 um, l 0.5 um, 50 ohm, and Cdamp, cmim
   5.8 um square, 51 fF), which loads the output above 20 GHz and hardly at all in band. k at
   28.5 GHz now reads 3.2 at ss_cold and 2.8 at ff_cold_wcs, and k_min sits between 6 and 7.6 GHz
   at every corner and crossing, at 1.138 or more.

S21 margin at the passives-against-transistors crossing (E2)
   On the schematic, ss transistors at 125 C and 1.14 V with bcs passives read s21_band 9.55 dB. On
   the first extraction (before the changes below) the same crossing read 9.85 dB against 10.49 dB at
   ss_hot, so the bcs passives cost 0.64 dB. Two causes add up there. The bcs rppd sheet (234 against
   286 ohm per square at wcs) lowers Rf by 18 % while gm is at its lowest, and the gain is tilted up
   toward a peak near 5 GHz, so the least S21 sits at 3.1 GHz at every corner (flatness 1.3 to 1.4 dB
   on the extraction). Raising Ld lifts the bottom of the band. A first step to 2.7 nH, with the
   output shunt, read 9.99 dB at the crossing (``make crossings``) and moved NF by under 0.01 dB
   (noise decks of the same runs at tt, ss_hot, ss_hot_bcs and ff_hot_low, by hand). A sweep of Ld
   from 2.7 to 4.0 nH, under "Runs behind finding E2" below, settled on 3.6 nH, which reads 10.36 dB
   there and brings flatness under 1 dB. The split of the loss between the resistor and capacitor
   corners is in the same section. The figures of the committed design are in runs/crossings.txt and
   the README.

Gate and bias shorted by a switch stub
   The first LVS of the full core joined bias to g. The Rbias short switch Mbn had landed under the
   bias bus, and its source stub rose through the bus to the g track. The switch row now steps each
   device right until none of its stubs lies within 0.7 um of the g, bias and vcas buses or of
   the stubs that M4 and the replica bias send down to the tracks.

Overlapping via arrays
   KLayout's deck reported V3.a and V2.b where a vss stub met the vss bars, and where Rbias's jog met
   M1's gate jog on the g bus. Both pairs are on one net. The script now leaves out a cut that would
   crowd a cut already placed on its layer.

No drain voltage margin on the extraction
   The sparams deck printed M1's margin from the device's own vdsat, and the extracted devices are
   renumbered, so the probe failed. The deck now prints M1's drain voltage (vds_m1_mv) from the
   extracted net xamp_x.

Wake and sleep rows reported on the schematic
   With the core extracted, the wake and sleep rows still read "met on the schematic", because the
   kit's buffers and the synthesised sequencer's cells were simulated from the kit's SPICE. They are
   now listed with ``parasitics = "c"`` and simulated from the kit's layouts, extracted. The sleep
   current at ff_hot moved from 2.86 to 3.01 uA (``signoff sim signoff/babuwb.toml sleep --corner
   ff_hot``).

Contact bars where M4 shared a guard ring row
   With M4's fingers widened to 15 um, M4 first stood in the cascode column sharing guard ring rows
   with the 12 um dummy and M2, as before. KLayout's deck reported CntB.a1 (80), CntB.b (78) and
   CntB.b2 (6) in the shared rows, because the two PCells place their ring contacts at different x
   there and the overlapping contacts merged into contact bars. M4 now stands 0.4 um below the
   column on a ring of its own, tied to vss by Metal1 across the gap like the dummies.

Substrate ring off grid and without implant
   The first closed ring drew its pSD 1 um wide but shifted outward by 0.03 um, so the inner row of
   contacts lacked pSD (Cnt.g2, 1800), and it spaced the via stacks evenly without rounding, so 1440
   cuts of each via layer fell off the 5 nm grid. The pSD ring now encloses the taps by 0.03 um on
   both edges, and the stack positions are rounded to 0.1 um.

Via2 without a Metal3 end cap in the replica
   KLayout's deck reported M3.c1 (2) at Mr's upper guard ring row, where the vss stub stopped at the
   strips and left the ring row's Via2 uncovered. The stub now reaches the ring row.

Rsh's lower head left open
   The replica bias is wider than the divider it replaced, so Cbyp moved right, and Rsh's lower head
   no longer reached Cbyp's lower plate. LVS reported an unmatched net with one rppd end. The Rsh
   group now stands over Cbyp.

Rf's stack drawn upside down
   With the columns shorter, the d bus fell below the foot of Rf's pad, and the stack from the pad to
   the bus was given its corners in the wrong order, so the cut filler stopped on a box of negative
   height. The stack now runs from the bus up to the pad.

Metal2 strips of M2's sources over their density
   The first run of the own rule script on the new layout read 2.02 mA/um in the Metal2 strip of an
   x strip of M2, against 1.6. The stacked plate in the gap joined the cascode column's x bar in slot
   0 on Metal3 to TopMetal1, while the bar in slot 2 was reached only through TopVia1 from two
   TopMetal1 links. Slot 2 sat about a millivolt below slot 0, and with four 9 ohm Via2 cuts
   between each strip and each bar, the strips between the two bars carried the difference. The gap
   is now joined on TopMetal1 alone, and a TopMetal1 plate the height of the cascode column joins
   both x bars, so each bar is reached through the same cuts. The strip reads 1.32 mA/um.

Coupling from d to x after the stacked bars
   Interleaving stacked x and d bars in the cascode column raised the extracted d-to-x capacitance
   from 108.7 to 122.3 fF (``signoff extract signoff/babuwb_core.toml babuwb_core``, the wiring
   capacitors summed). Narrowing the x bars there to keep them 1 um from the d bars, starting the d
   plate 1 um above the x bars and replacing the TopMetal1 plates by two links a column brought it to
   115.9 fF, and x to vss from 130.9 to 128.3 fF. The sparams figures of the finished core, each from
   ``signoff sim signoff/babuwb_core.toml sparams --corner CORNER``, are below, against the core
   before these layout changes. The replica bias drawn with them changes the core current, so the
   middle row shows the layout alone: the first draw of the ring, the stacked bars and the
   30-finger run (d to x 122.3 fF), with the divider bias still in place.

   .. list-table::
      :header-rows: 1

      * - Layout and circuits
        - s21_min_db tt, ss_hot, ff_cold
        - s11_max_db tt, ss_hot, ff_cold
        - k_min tt, ss_hot, ff_cold
      * - Before (divider bias)
        - 12.37, 11.07, 12.75
        - -10.59, -8.31, -12.26
        - 1.155, 1.206, 1.142
      * - First draw, divider bias
        - 12.38, 11.08, 12.76
        - -10.54, -8.26, -12.22
        - 1.153, 1.204, 1.140
      * - Finished, replica bias
        - 12.25, 11.17, 12.48
        - -10.35, -8.39, -11.61
        - 1.153, 1.189, 1.147

Band switches drawn
   The high-band block (circuits/band_switches.sp) stands in two places. Csd stands right of Cout
   with its top edge at Cout's, and its top plate (d_hi) crosses the ring's right side on TopMetal1
   to the core's edge, where d_hi is labelled. Msd stands in two halves of 20 fingers of 10 um, which
   share a guard ring column, between Cbyp and Csd: its source bars fall on Metal5 onto Cbyp's lower
   plate, which now also meets the ring's right side on Metal5, and its drain bars rise onto Csd's
   lower plate. sw thus has no wire beyond the bars, and Msd's RF path runs through the bars and
   Cbyp's plate. Rhold stands right of Cbyp, from Csd's lower plate to the ring. Rdamp and Cdamp
   moved up Cout's right edge to make room, Cdamp now meeting the ring's top side, and the core grew
   by 1.44 um in x, to 30304 um2 from 30092. Mfb, Rf2 and the two inverters stand in the gap between
   Cf and Cout above Rf. Rf2's lower pad lies on Rf's upper pad (rf_mid). Mfb's middle strip (d)
   reaches Cout's upper plate through a stack to TopMetal1. The inverters stand in two rows around
   Metal4 tracks, as in the switch row, and band comes in from the top edge on TopMetal1. vdd rises
   from its track beside Rc and runs along Cout's foot into the gap, and band_on runs back beside it
   to Msd's gate. ``signoff extract signoff/babuwb_core.toml babuwb_core``, with the wiring
   capacitors summed, reads the following against the core before the block. d: 157.9 fF, against
   153.6. rf_mid: 12.4 fF, against 11.8. d_hi: 10.6 fF, of which 9.3 fF is the MIM's own (Csd
   extracted alone). sw: 86.3 fF, of which 23.1 fF is the MIM's own.

Msd's strips on sw
   The low setting is tuned with Msd's off capacitance alone (0.27 pF, circuits/band_switches.sp),
   and the wiring on sw detunes it at the top of the band. From the MIM's own 23 fF on, s21 at
   5 GHz falls about 0.25 dB for each further 10 fF at tt. Msd first had the core's strips, doubled
   in Metal2. That put 166 fF of wiring on sw, 154 fF of it to vss. The cause is the coupling
   between interleaved source and drain strips over the 400 um of finger, as for M2's d to x.
   Beyond the MIM's own, it comes to 0.36 fF per um of finger with Metal2 strips, 0.21 with
   Metal1 alone and 0.16 with the narrowed strips below. One 20-finger half, extracted alone,
   read 36.7 fF, and 34.0 fF with its bars cut to Metal2. The kit's plain nmos PCell, whose
   contact columns carry Metal1 only 0.16 um wide, read 21.6 fF for 20 fingers of 10 um, against
   31.2 fF for the RF PCell joined the same way. Msd's strips now keep Metal1 alone, narrowed to
   their contact row (0.16 um, 0.36 um apart) and widened again only under the bars' Via1. That
   keeps the RF PCell's guard ring and gate ring. Each row below is the extracted core in the tt
   sparams deck, or that deck's netlist edited, run by hand with ngspice.

   .. list-table::
      :header-rows: 1

      * - Core
        - Wiring on sw (fF)
        - s21_min_db tt
        - s11_max_db tt
      * - Schematic core
        - none
        - 11.02
        - -9.97
      * - Extraction less the wiring on the block's nets
        - none
        - 11.18
        - -9.25
      * - Msd's strips doubled in Metal2
        - 165.8
        - 6.75
        - -6.49
      * - Metal1 strips alone
        - 107.1
        - 9.18
        - -7.48
      * - Metal1 strips narrowed (committed)
        - 86.3
        - 9.82
        - -7.91

   What remained, the MIM's 23 fF and 63 fF nearly all in Msd's strips, bars and gate, comes with
   any 400 um switch. At ss_hot that layout read 8.06 dB. The
   schematic core reads 9.94 dB and the extraction less the block's wiring 10.24 dB. At ff_hot
   the layout reads 8.80 dB and the schematic 9.83 dB. At both corners the layout fails
   s21_band's 9 dB and the schematic meets it. Scaling the wiring on sw at ss_hot, 9 dB is
   crossed near 55 fF, and the MIM's own 23 fF alone reads 9.65 dB. Retuning the off-core
   elements alone to this extraction did not recover the bias headroom's bars at the ss, bcs,
   125 C crossing (attempt 4 of "High-band setting"), so Msd was cut to one run of 20 fingers,
   200 um. Its wiring on sw fell to 56.5 fF with the MIM's own, and s21_min_db at tt rose to
   12.0 dB before any retune (revision a228d1f, the same deck).

A PMOS on d taken for a finger of M2
   The first ``make layout-rules`` on the new layout stopped with "the drains of M1 and the sources
   of M2 are not one net". vcas has no label in the core, so the script's finger search took any
   finger with one side on d and its gate off g for one of M2's. Mfb's two fingers, from d to rf2,
   joined M2's 28. The search now leaves out fingers in an NWell, since M1 and M2 are NMOS, and
   tests/test_layout_rules.py holds the case. The path figures read as before, 0.142 and 0.158 ohm.

Metal2 area of the drivers' strips
   KLayout's deck reported M2.d (6) on the drivers' 0.5 um NMOS. Its strips are 0.4 by 0.2 um of
   Metal2, and the ring pads under its stubs were 0.4 um wide. The strips now run on over the side
   without the gate tap, and the pads are 0.2 um wider. The same PCell draws its second strip 10 nm
   lower than a wider finger does, so Transistor now reads the strips from the PCell's metal.

Changes to the starting sizes
-----------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Start
     - Now
     - Reason
   * - M1, M2
     - 30 fingers or fewer of 8.5 um
     - 28 fingers of 12 um, one instance a finger
     - gm/ID at ss_hot, and the kit's gate resistance per instance
   * - M3, M4
     - two of M1's fingers
     - two 12 um fingers, N = 14
     - follows M1
   * - Rf
     - 300 ohm
     - 370 ohm (w 4 um, l 5.5 um)
     - S21 at ss_hot against S11 at tt
   * - Ld
     - 3 nH
     - 3.6 nH
     - 2.4 nH held S21 at 5 GHz on the schematic; 3.6 nH lifts 3.1 GHz on the extraction
   * - Rsh
     -
     - 2 kohm (w 0.5 um, l 3.6 um), out to vss
     - k above 1 up to 20 GHz at the cold corners
   * - Rdamp, Cdamp
     -
     - 50 ohm (rppd w 4 um, l 0.5 um) and 51 fF (cmim 5.8 um square) in series, out to vss
     - k above 1 up to 40 GHz (finding C2)
   * - Lf
     - 1.5 nH
     - 2.5 nH
     - props up the top of the band; Lf and Cf resonate at 2.3 GHz
   * - Rp
     - 150 ohm
     - 50 ohm (w 4 um, l 0.5 um)
     - k above 1 on the extraction
   * - Reference switch
     -
     - two 60 um NMOS stacked, 200 um PMOS at 0.26 um (25 fingers of 8 um)
     - 1 mA at about 60 mV, which leaves room for M4's drain shift under the pin's ceiling (finding
       C1); 0.55 uA of leakage at ff_hot (40 um and 80 um at 0.13 um until the second release, 120 um
       PMOS until the headroom repair)
   * - vcas
     - rppd divider at 0.85 of vdd, 12 kohm
     - replica of M2 (Mc, 1.05 um) over 0.15 kohm of rhigh (Rc) on a triode replica of M1 (Me, two
       10 um fingers with M1's gate), fed with about 180 uA
     - M1's drain 75 to 125 mV above its vdss at every corner and crossing (finding C1; a replica
       on 4.9 kohm of rhigh until the headroom repair, finding D3)
   * - M4
     - two of M2's fingers
     - two 10 um fingers, with Mt as a third finger of the same device
     - offsets the DIBL of M4's low VDS (15 um fingers until the headroom repair)
   * - Rs, Mt
     -
     - rsil w 0.5 um, l 26 um (0.38 kohm) from M4's drain to M3's gate, carrying 0.3 mA that Mt
       returns to M3
     - M4's drain 77 to 157 mV above M3's gate, so M4 keeps 50 mV over its vdss at ff_hot (findings
       C1, B1)

S11 without Lin
---------------

The sparams decks of the full sign-off run, with Lin taken out and run by hand, read a greatest S11
in band of -3.7 dB at ss_hot, -4.4 dB at tt and -4.8 dB at ff_cold. With Lin the same decks read
-8.3, -9.9 and -10.7 dB. A series gate inductor was not tried, because Lin alone meets the row.

Sleep current without the clock gate
------------------------------------

The sleep bench at ff_hot, with sg13g2_lgcp_1 replaced by a buffer from clk to the flops and run by
hand, reads 10.1 uA against 2.87 uA with the clock gate.

Sequencer verification
----------------------

wake_seq has a testbench and a reset test of its own, which signoff runs as the command benches
sequencer and sequencer_reset (``make -s seq-bench`` and ``make -s seq-reset`` with SEQ_RUN_DIR set
to the run folder). Each builds its own copy in the run folder and prints only its figures. Tool
logs and FAIL lines stay in the run folder, and the first 20 FAIL lines also go to stderr.

The testbench (benches/sequencer/wake_seq_tb.sv) runs the RTL under Verilator with ``--timing``.
Its reference model reads only the clock and the two inputs. It counts the rising clock edges since
enable and rst_n were last both high and expects ready from the fifth edge on (two synchroniser
edges and PRECHARGE_CYCLES of 3). sleep_n must equal enable AND rst_n, and precharge must be high
while awake and not ready. The three outputs are compared with the model 5 ps after every clock
edge, every input change and every output change. The stimulus is:

- enable drops of 1, 5, 20 and 40 ns at 0.5, 4, 8 and 12 ns after a rising clock edge, once after
  ready and once in each step of the precharge (before its first edge and after each of the next
  four), every drop ending in a re-enable
- the same pulses on rst_n
- enable rising while rst_n is held low
- 20000 random toggles of enable and rst_n from a fixed seed, held for 0.1 to 150 ns

Random input edges are kept at least 50 ps from a rising clock edge. An enable that rises on the
clock edge itself may be counted by the RTL and not by the model, or the reverse, and neither order
is wrong.

The reset test (benches/sequencer/wake_seq_reset_tb.sv) runs in Icarus on the RTL and on the
netlist of kit cells. The netlist is synthesised in the run folder by scripts/synth_wake_seq.tcl and
read with the kit's Verilog models, as in ``make seq-check-cells``. The test starts with both inputs
high and the clock stopped, so every flop and the clock gate's latch are unknown when the first
reset comes. Then rst_n is pulsed in sleep, in each step of the precharge and in ready. The pulses
are 0.3 and 40 ns wide, start with the clock high and with it low, and come with enable held or
dropped inside them. From the first reset on, the outputs are sampled every 50 ps and 1 ps after
each change, and a sample with x or z on any output counts as unknown. Before that reset, 41
samples of each netlist read unknown outputs, which shows that the power-up state is reached.

The runs ``signoff sim signoff/babuwb.toml sequencer`` and ``signoff sim signoff/babuwb.toml
sequencer_reset`` on the committed RTL read:

.. list-table::
   :header-rows: 1

   * - Bench
     - Row figure
     - Other figures
     - Wall time
   * - sequencer
     - failures = 0
     - checks = 168774, ready_rises = 2847, random_events = 20000
     - 5.2 s
   * - sequencer_reset
     - unknown_outputs = 0
     - samples = 590794, half on each netlist
     - 1.5 s

Both benches have ``minutes = 1``. ``make seq-check``, the older Icarus self-check, still reads
failures = 0 on the same RTL.

The planted fault tests/cases/fault_enable_drop_kept.patch clears the flops with rst_n alone, the
failing case of finding R8 in the design review. We applied it with ``patch -p1`` to a copy of the
project under build/seqfault/ and ran ``make -s seq-bench`` there. It read failures = 31105. The
first is at the first drop after ready (1 ns, 0.5 ns after a clock edge), where ready came back with
enable and no precharge. ``signoff run signoff/babuwb.toml --only faults`` of 2026-12-24 planted it
in its own copy and read the same 31105 failures against a limit of 0.

We also ran other slips on scratch copies of rtl/wake_seq.sv. They are not planted faults.

.. list-table::
   :header-rows: 1

   * - Change
     - Bench
     - Result
   * - One synchroniser flop (N = 1 + PRECHARGE_CYCLES)
     - sequencer
     - failures = 9983
   * - precharge not gated by awake_n
     - sequencer
     - failures = 94142
   * - Clock gate latch transparent while clk is high
     - sequencer
     - failures = 4923
   * - Flops with no asynchronous clear
     - sequencer_reset
     - unknown_outputs = 2886

Two tool faults were met while writing the benches:

- Icarus 13 gives ``$isunknown`` of a concatenation as 1 even when every bit is known, so the first
  reset run counted every sample as unknown. The test compares the XOR reduction of the outputs with
  x instead.
- Verilator 5.046 evaluated ``$realtime * 1000.0`` as 8000 at 8.013 ns. The testbench copies
  $realtime into a variable before any arithmetic.

Sequencer flow
--------------

wake_seq is placed and routed by the stock ORFS flow of the ihp-sg13g2 platform.
``flow/run_flow.sh OUT`` runs it from synthesis to the final stage in a folder of its own, with
flow/config.mk and flow/constraint.sdc. ``make flow`` runs it into build/flow, and signoff runs it
as the command bench flow. After the final stage the script times the routed design again in two
openroad sessions, one for each corner, each with that corner's Liberty alone, the flow's RCX
parasitics (6_final.spef) and the same SDC. The route violations are the detailed router's own
count, read from its metrics. A report that is missing or can't be read stops the script with a
non-zero exit.

The settings are:

- CORNERS = slow fast, with the slow_1p08V_125C and fast_1p32V_m40C Liberty, and a
  HOLD_SLACK_MARGIN of 0.05 ns
- a 100 by 100 um die with a 65 by 65 um core
- Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y, and a global routing layer
  adjustment of 0.3
- CTS_CLUSTER_SIZE of 8 and CTS_BUF_DISTANCE of 100 um
- sg13g2_fill_1 and sg13g2_fill_2 as the only fill cells, so that no decap is placed
- NUM_CORES of 2

The SDC sets the clock at 16.026 ns and derates every delay by 5 % (0.95 early, 1.05 late). enable
and rst_n clear the flops and open the clock gate at any time, and the first two flops synchronise
their release. Their paths therefore keep a one-period bound (``set_max_delay -ignore_clock_latency``)
and have no hold check. The outputs have an output delay of 0, which gives the switch drivers a
whole period from the clock edge.

The run of ``signoff sim signoff/babuwb.toml flow`` on 2026-12-24 took 46 s and printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 15.025
     - 15.604
   * - Hold slack (ns)
     - 0.289
     - 0.122
   * - Route violations
     - 0
     -

The least hold slack is the shift from chain[2] to chain[3], whose flops sit on different leaves of
the clock tree. The detailed router found 6 violations in its first pass and none after the second.
It skips the LEF58_ENCLOSURE rules without a cut class on Cont and on the vias (DRT-0349), and
this bench runs no DRC deck on the GDS, so the route count is the router's check alone.

The flow's own synthesis and repair give 20 cells where scripts/synth_wake_seq.tcl gives 11:

.. list-table::
   :header-rows: 1

   * - Cell
     - Yosys netlist
     - Routed
     - Role in the routed netlist
   * - sg13g2_dfrbpq_1
     - 5
     - 5
     - the chain
   * - sg13g2_lgcp_1
     - 1
     - 1
     - clock gate
   * - sg13g2_tiehi
     - 1
     - 1
     - chain[0] input
   * - sg13g2_and2_1
     - 2
     - 1
     - ready
   * - sg13g2_and2_2
     - 0
     - 1
     - awake_n
   * - sg13g2_nor2b_1, sg13g2_nor2b_2
     - 1, 0
     - 0, 1
     - precharge
   * - sg13g2_buf_1
     - 1
     - 6
     - buffers on the five ports other than clk, and one on the clear net
   * - sg13g2_buf_2
     - 0
     - 3
     - clock tree on gclk
   * - sg13g2_inv_1
     - 0
     - 1
     - dummy load that the tree builder adds to balance its leaves

The routed design also holds 968 fillers (6 sg13g2_fill_1, 962 sg13g2_fill_2), whose kit
subcircuits hold no devices. There are no antenna diodes and no decaps.

The sleep bench now simulates the whole routed netlist. ``make build`` writes every instance of
6_final.odb to build/seq/wake_seq_routed.v, and scripts/cells_to_spice.py converts it to
build/seq/wake_seq_routed.sp, leaving out the cells without devices. The conversion fails on a kit
cell that has no [[cell]] entry in signoff/babuwb.toml, so every cell is simulated from its
extracted layout. ``signoff sim signoff/babuwb.toml sleep`` on 2026-12-24 read 3.01 uA at ff_hot with
the Yosys netlist and 3.26 uA with the routed one, against at most 5 uA. The wake bench still runs
the RTL through d_cosim.

One failure was met. With CORE_UTILIZATION of 20 the core was about 39 um wide, and the platform's
power grid stopped with PDN-0185 (insufficient width for 40 um of TopMetal1 straps at an offset of
13.6 um). The die and core areas are now set, with a core wide enough for the straps and the ring.

Model
-----

The model composes the amplifier in numpy and scikit-rf from block runs that the model bench makes
at each corner in its own run folder (babuwb/model_bench.py, with the decks in benches/model). The
passives of the model keep their own values in benches/model/elements.inc, apart from the netlists
of circuits/, so that a value changed in a netlist shows as a difference between model and circuit.

.. list-table::
   :header-rows: 1

   * - Block run
     - What is simulated
     - What the model takes
   * - bias
     - the extracted core with the model's off-core elements (band tied to vss, d_hi through Ld2)
       and the bench's reference mirror, at ten reference currents from 0 to 1 mA, then an AC probe
       and a noise run of the gate at 1 mA with and without the precharge short
     - gate, drain and vcas voltages and the core current at each point, and the admittance and
       noise current that the short adds at the gate
   * - cascode
     - M1's and M2's fingers taken from the extraction with the capacitance on their shared node and
       on vcas, fed through bias tees at each bias point, with the model's replica diode, its resistor
       and Cbyp on vcas
     - the two-port Y between g and d from two drives (I = Y V), 3.1 to 5.0 GHz
   * - cascode_noise
     - the same at each bias point, terminated by noiseless resistors of 50 and 50, and 10 and
       250 ohm, with outputs v(g), v(d) and v(g,d)
     - the noise current correlation C of the two-port, by least squares from the six densities
   * - passives
     - Rf, Cf, Rp, Rbias, Rsh, Cin, Cout, Cm, Ls, Lin, Lg, Ld, Ld2, Lf and Lo each alone, and the
       bench's pad
     - the two-port Y of each
   * - band
     - the model's copy of the band switches with band tied to vss, drivers included, with d, d_hi
       and rf_mid at the drain voltage of the 1 mA bias point
     - the three-port Y between d, d_hi and rf_mid
   * - wake
     - the extracted core driven through the kit buffers by the sequencer's edges (sleep_n with
       enable, precharge until the release, 79.6 ns later for the RTL's PRECHARGE_CYCLES of 3), with
       no tone
     - gate voltage, core current and supply power against time from the enable edge
   * - amplifier, amplifier_noise
     - the whole circuit of circuits/babuwb_rf.sp with the extracted core, and its noise as in the
       noise bench, active and with the precharge short
     - S21 at 4 GHz and NF on the model's grid, which the model is compared with

The composition reads like its equations (babuwb/model.py). The nodal admittance is
Y = Ycascode(g, d) + the stamps of the passives + the off band switches' three-port + the pads + the
extracted wiring capacitance between the signal nets, and the noise correlation is
C = Ccascode + 2kT (Y + Y^H) of each passive and of the band switches at the corner's temperature. Both are reduced onto the ports (Kron reduction, with C carried through the
same transfer), and S follows from Y. NF is ``1 + z C z^H / (|z_in|^2 4kT0/Z0)`` for the output's row z
of the loaded impedance matrix, with the source's noise at 290 K as in the noise bench. The wake
envelope is quasi-static: the tone gain at each instant is the model's ``|S21|`` at 4 GHz interpolated
at the instant's core current, from the precharge table before the release and the active table
after it, over the settled gain. The NF at 4 GHz at each instant is interpolated the same way. The
tone's own settling through the DC blocks is not in it.

The model bench run by ``make bursts`` on 2026-12-24 (``signoff sim signoff/babuwb.toml model -j 5``,
the run behind runs/bursts.txt) took about 30 s of wall time and read the figures below. The bench
columns are from the clean-clone CI run of the previous revision, whose circuits are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 4 GHz, model / circuit (dB)
     - s21_error_db
     - Least S21 in band, model / sparams bench (dB)
     - Greatest NF, model / noise bench (dB)
     - Wake time, model / wake bench (ns)
   * - tt
     - 13.138 / 13.132
     - 0.006
     - 12.37 / 12.37
     - 2.75 / 2.75
     - 18.8 / 19.7
   * - ss_cold
     - 13.295 / 13.287
     - 0.008
     - 12.51 / 12.51
     - 2.26 / 2.26
     - 19.4 / 21.5
   * - ss_hot
     - 11.912 / 11.905
     - 0.007
     - 11.06 / 11.07
     - 3.74 / 3.74
     - 17.4 / 20.5
   * - ff_cold
     - 13.451 / 13.446
     - 0.006
     - 12.75 / 12.75
     - 2.20 / 2.20
     - 79.6 / 79.5
   * - ff_hot
     - 12.234 / 12.229
     - 0.005
     - 11.47 / 11.48
     - 3.62 / 3.62
     - 79.6 / 80.0

The model's wake time is 1 to 3 ns short of the bench's at the slow and typical corners, where the
tone reaches 0.5 dB on the rising current, because the bench's envelope is taken over whole tone
periods and the model's is not. At the fast corners both read the release, since the precharge
short holds the gain 0.6 to 0.8 dB low until then.

Failures met while building the model:

S21 of the model 0.24 dB high at 4 GHz and 0.38 dB at 5 GHz
   The first cascode run held vcas at an ideal source. On the core, vcas sits on Cbyp, whose 2 pF is
   about 20 ohm at 4 GHz, so M2's gate moves with the signal and degenerates it more toward 5 GHz.
   The cascode run now puts the model's own copy of what loads vcas on it (Rtop, Rbot and Cbyp in
   the first release, the replica's diode and resistor with Cbyp since the second), and the
   capacitance of the extracted vcas net goes with it. The error at tt fell from 0.24 to 0.006 dB.

ngspice's sp analysis stalls with ten or more ports
   A deck with every passive between its own pair of ports (21 ports) ran for ten minutes without a
   result. Ten 100 ohm resistors, each from its own port to ground, gave no result in 10 s where
   eight took 0.4 s. The passives deck now drives each element from an AC source at one end with
   the other end held at AC ground, in two copies, and reads Y from the source currents.

Wake envelope with no precharge loss
   Without the precharge short the model put the wake time near 13 ns at tt, against 19.7 ns on the
   bench, and missed the fast corners' 80 ns. The bias run now probes the gate with and without the
   short, and the model adds the difference at the gate before the release.

Slips of the off-core inductors against model_s21
   The planted fault tests/cases/fault_lin_half.patch writes Lin as 1.1 nH in circuits/babuwb_rf.sp
   while the model keeps 2.2 nH. ``signoff run signoff/babuwb.toml --only faults`` of 2026-12-24
   read s21_error_db of 1.34 to 1.71 dB on it, outside 0.5 dB at all five corners. Other slips were run by hand at tt on a copy of the netlist and are
   not planted. S21 at 4 GHz is insensitive to the feedback inductor and to Ld within about a third
   of its value, so model_s21 does not catch those, and the band rows of the sparams bench are the
   check for them.

   .. list-table::
      :header-rows: 1

      * - Slip in circuits/babuwb_rf.sp
        - Circuit S21 at 4 GHz (dB)
        - s21_error_db at tt
      * - none
        - 13.13
        - 0.006
      * - Lin 1.1 nH in place of 2.2 nH (planted)
        - 11.64
        - 1.50
      * - Ld 1.8 nH in place of 3.6 nH
        - 12.25
        - 0.89
      * - Ld 2.4 nH
        - 12.81
        - 0.33
      * - Ld 3.0 nH
        - 13.04
        - 0.10
      * - Lf 1.5 nH in place of 2.5 nH
        - 13.05
        - 0.09
      * - Lf 5 nH
        - 13.20
        - 0.06
      * - Lin and Lf values swapped
        - 13.15
        - 0.01

Low band of the high-band circuit
   Revision 155965c gave the core the ports band and d_hi, added the band switches on d and rf_mid,
   and replaced the off-core inductors by the input ladder (Cm, Ls, Lin, Lg), Ld2 from d to d_hi, Lf
   of 1.5 nH and Lo before rfout. The model now has the nodes of babuwb_rf (rfin, mid, in, g, d,
   d_hi, fb, rf_mid, out, rfout) with its ports at rfin and rfout, each new element as its own copy in
   elements.inc, and the band switches from the band run. The switches are off, so they are taken as
   a passive three-port at the corner's temperature. The bias and wake decks tie band to vss and
   carry the same off-core elements.

   Until the new layout is drawn the extraction lacks the two ports, so the model was run on the
   schematic. The model bench expands the schematic core's blocks for this, prints its figures to the
   run's log and still fails, because the rows are judged on the extraction. The runs below are
   ``signoff sim signoff/babuwb.toml model --schematic`` at each corner, on the circuits of 155965c
   and the model of this change (2026-12-24).

   .. list-table::
      :header-rows: 1

      * - Corner
        - S21 at 4 GHz, model / circuit (dB)
        - s21_error_db
        - nf_error_db
        - nf_precharge_error_db
      * - tt
        - 11.662 / 11.708
        - 0.046
        - 0.065
        - 0.064
      * - ss_hot
        - 10.713 / 10.740
        - 0.027
        - 0.078
        - 0.076
      * - ff_hot
        - 10.519 / 10.571
        - 0.053
        - 0.075
        - 0.074

   Most of the error is Cmid in element_rbias, whose 56 fF include 31.6 fF of the old extraction's
   wiring that the schematic does not have. A rerun of the tt and ss_hot passives decks with Cmid at
   24 fF, composed with the other block files of the same runs, read s21_error_db of 0.010 and 0.035
   dB and nf_error_db of 0.006 and 0.008 dB. Cmid stays at 56 fF until the new extraction gives the
   node's wiring. Taken out of the composition of the same runs, the band switches raise the model's
   S21 at 4 GHz by 0.22 dB at tt and 0.28 dB at ss_hot, so the off branch cannot be left out. The
   output damper (Rdamp, Cdamp) stays out of the model as before. Added as an ideal 50 ohm and 51 fF,
   it lowers the model's S21 at 4 GHz by 0.05 dB at tt and 0.06 dB at ss_hot.

   The planted fault was first written for a ladder with Lin of 1.65 nH and read s21_error_db of
   1.92 dB at tt on the schematic. The ladder was refitted for the low band's NF afterwards (Lin
   2.67 nH, see "High-band setting"), and the fault now writes Lin as 1.34 nH. On the scratch
   harness of that section, with the drawn core of revision a228d1f, it moves S21 at 4 GHz from
   12.39 to 11.53 dB at tt. The model bench was not run with this fault outside CI.

Burst schedules
---------------

``make bursts`` runs the model bench at every corner and evaluates a few schedules from its records
(babuwb/bursts.py). A schedule has a burst period, an on time (enable high), the preamble to be
received and the enable lead before it. The sensitivity loss against an amplifier that is always on
follows Friis, F(t) = F_LNA(t) + (F_next - 1) / (G e(t)^2), with the model's NF at 4 GHz at each
instant, its settled gain, a receiver after the LNA at 10 dB NF and the wake envelope e(t). Up to
the second release the settled NF stood for F_LNA(t) throughout (see "Noise while waking"). The
received signal-to-noise energy is the integral of 1/F(t) over the preamble. The supply energy is the
wake run's supply power over the on time, its last value after the run's end, and the sleep power of
the analog core for the rest of the period. The sequencer's clocked current in sleep is not in it, so in the first release
the model's 2.79 uA of sleep current at ff_hot read 0.47 uA under the sleep bench's 3.26 uA.

The run of the first release gave a loss of 0.03 dB at every corner for a 1 us preamble that starts
with the enable edge, and none from a lead of 100 ns. The run of the second release's core gave
0.038 to 0.043 dB with the settled NF, and none from a lead of 80 ns. With the NF at each instant
the headroom repair's core gives 0.055 to 0.064 dB (runs/bursts.txt, "Noise while waking"). Its wake
envelope follows the core current alone, and reads the wake 8 to 13 ns earlier than the wake bench
at tt, ss_cold and ss_hot (8.1 against 16.6 ns at tt), since the replica's vcas settles after the
core current does. The loss is therefore somewhat low at those corners. The 64 us preamble loses at most
0.0014 dB with no lead. runs/sensitivity_lead.csv holds the loss against the lead from 0 to 300 ns
for a 1 us preamble, which the datasheet plots.

Crossings
---------

``make crossings`` runs the sparams, noise, sleep and wake benches on the extracted core at six
corners that the specification's ranges allow and the locked corners leave out, from a scratch copy
of the configuration under build/crossings/. Each run is recorded in runs/crossings.txt, with the
corners' definitions. The run of 2026-12-24 on the second release's core (replica bias, stacked bars)
met every binding row and the project's own rows at every crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - k
     - abs(Delta)
     - Tone gain (dB)
     - Wake (ns)
     - Sleep sum (uA)
     - Core current error (%)
   * - ss_cold_bcs
     - 11.82
     - -10.88
     - 2.39
     - 1.164
     - 0.905
     - 12.54
     - 18.1
     - 0.84
     - -1.14
   * - ff_hot_low
     - 10.16
     - -8.88
     - 4.01
     - 1.260
     - 0.893
     - 10.91
     - 79.5
     - 3.60
     - -0.14
   * - ss_hot_bcs
     - 9.40
     - -8.36
     - 4.29
     - 1.286
     - 0.893
     - 10.18
     - 18.1
     - 0.96
     - -1.39
   * - ff_cold_wcs
     - 13.48
     - -10.69
     - 2.08
     - 1.040
     - 0.914
     - 14.20
     - 79.5
     - 0.95
     - +0.27
   * - tt_cold
     - 12.76
     - -10.96
     - 2.20
     - 1.132
     - 0.911
     - 13.49
     - 16.0
     - 0.89
     - -0.45
   * - tt_hot
     - 10.95
     - -8.90
     - 3.76
     - 1.208
     - 0.901
     - 11.74
     - 79.5
     - 1.57
     - -0.09

The least S21 is 9.40 dB at ss_hot_bcs, the case of finding E2, and the least k is 1.040 at
ff_cold_wcs. The first release read 10.36 dB and 1.126 there. Both moved with M1's drain voltage,
which the replica bias now sets from rhigh: rhigh's bcs sheet and its fall with temperature put M1
at 223 mV at ss_hot_bcs, 33 mV under the model's vdss, where the first release's divider held
289 mV, and its wcs sheet in the cold puts 444 mV at ff_cold_wcs, where more gain near 20 GHz lowers
k. NF at ss_hot_bcs rose from 3.94 to 4.29 dB for the same reason. We kept the trade because the
corners that the design review named need it: M1's margin at ss_cold and M4's at ff_hot leave M1's
drain voltage a window of a few tens of millivolts at those two corners, and only a falling
resistor opens it. Flatness, a stretch row, reads 0.85 to 0.89 dB at the crossings. The wake time
reads either the settling after the enable edge (16 to 18 ns) or the release of the precharge (79 to
80 ns), as described under the mode cases below.

Re-wake and reset with the sequencer
------------------------------------

Two mode cases run the whole circuit with the Verilator sequencer, as the wake bench does, with the
-30 dBm tone at 4 GHz applied from the first enable edge. The first wake is the wake bench's own
sequence. Once it has settled, the macro is sent to sleep for a moment while it is active:

* benches/rewake.sp drops enable for 5 ns, from 1 ns after a rising clock edge to 2 ns before the
  falling one, so no clock edge sees the drop. This is the failing case of finding R8 in the design
  review.
* benches/reset.sp pulls rst_n low for 20 ns across one rising clock edge and releases it 0.5 ns
  after the next one, the longest case.

``make rewake`` and ``make reset-case`` run each deck at tt from a scratch copy of the configuration
under build/modes/, which adds the bench and two rows of its own. Ready must return 4 to 6 clock
periods after the re-enable or the release of rst_n, which is a full precharge, and the tone must be
back within 0.5 dB of its settled amplitude within 200 ns, the specification's wake-time limit.
These rows exist in the scratch copy alone. ``signoff run`` does not simulate a bench that no row
uses (a probe configuration printed "not run, as no row uses them"), so neither case adds CPU time
to CI. Each transient stops at 340 ns, which puts the 100 ns settled window after ready in both
cases. Every run, failed or not, is recorded in runs/rewake.txt and runs/reset_case.txt.

The table gives the first release's runs of 2026-12-24, on the extracted core with Ld at 3.6 nH, at
tt, with the schematic runs of the same day beside them. Times count from the re-enable or the
release, except the fall of ready, which counts from the drop. The second release's core (replica
bias, stacked bars) was run again on the same day, and runs/rewake.txt and runs/reset_case.txt now
hold those runs. Ready fell at 0.34 ns and returned at 74.5 ns (4.65 periods) and 80.0 ns (4.99
periods) as before. The tone was first within 0.5 dB at 16.7 and 18.2 ns and last outside at 74.5
and 18.2 ns, with a lowest tone of -48.9 and -53.3 dB and a settled gain of 12.99 dB. The two ran
side by side, in 386 and 381 s.

The wake-and-clock work (the partial precharge short, the clock stopped in ready and the sequencer
on vdd_seq) was run again with ``make rewake`` and ``make reset-case`` side by side on 2026-12-24, at
revision d6e5beb, in 458 and 435 s, and runs/rewake.txt and runs/reset_case.txt now hold those runs.
Ready fell at 0.34 ns and returned at 74.5 ns (4.65 periods) and 80.0 ns (4.99 periods) as before.
The tone was last outside 0.5 dB at 21.0 and 26.8 ns, against 74.4 and 11.9 ns in the headroom
repair's runs: the re-wake no longer reads the step at the release, and both now follow the gate's
charge through the 450 ohm left in place, as the wake bench does at tt. The lowest tone was -30.3 and
-29.7 dB and the settled gain 12.83 dB. The table below keeps the first release's runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Re-wake, extracted
     - Reset, extracted
     - Re-wake, schematic
     - Reset, schematic
   * - Ready falls
     - 0.34 ns
     - 0.34 ns
     - 0.34 ns
     - 0.34 ns
   * - Ready returns, precharge falls
     - 74.5 ns (4.65 periods)
     - 80.0 ns (4.99 periods)
     - 74.5 ns (4.65 periods)
     - 80.0 ns (4.99 periods)
   * - Lowest tone, against settled
     - -52.6 dB
     - -35.4 dB
     - -35.8 dB
     - -30.2 dB
   * - Tone first within 0.5 dB
     - 10.3 ns
     - 19.8 ns
     - 10.3 ns
     - 18.8 ns
   * - Tone last outside 0.5 dB
     - 74.6 ns
     - 19.8 ns
     - 74.8 ns
     - 80.0 ns
   * - Settled tone gain
     - 13.11 dB
     - 13.11 dB
     - 12.45 dB
     - 12.45 dB
   * - Wall time of the run
     - 221 s
     - 214 s
     - 183 s
     - 185 s

Both rows are met in both cases. Ready falls with the pin and returns only after a full precharge,
so the fault of finding R8 is not seen at the transistor level. In wake_seq enable and rst_n meet in
one AND gate, so both cases put the macro fully to sleep (sleep_n falls and the clamps ground both
gates) and differ only in timing. Before each drop the tone was within 0.004 dB of its settled
amplitude.

The tone enters the band while Rbias is still shorted and reads about 0.38 dB low for the rest of
the precharge. As the precharge ends it dips for under 1 ns, to -0.71 dB in the re-wake run and
-0.59 dB in the reset run (read from the raw files of those runs), so the last instant outside the
band is the ready edge. The depth of this dip follows the phase of the tone at the end of the
precharge. We reran the re-wake deck with ``signoff sim`` at tt on the same netlists, with the tone
started 62.5 ps and 125 ps later (scratch copies under build/modes/phase/):

.. list-table::
   :header-rows: 1

   * - Tone delay
     - Dip at the end of the first wake
     - Dip at the end of the re-wake
     - Tone last outside 0.5 dB, re-wake
   * - 0
     - -0.38 dB
     - -0.71 dB
     - 74.8 ns
   * - 62.5 ps
     - -0.68 dB
     - -0.50 dB
     - 74.0 ns
   * - 125 ps
     - -0.54 dB
     - -0.39 dB
     - 10.2 ns

The recovery here, and the wake bench's wake_ns at tt as well, can therefore read either 10 to 20 ns
or the whole precharge, depending on where the tone's phase falls at the release. Every reading stays
well inside 200 ns. Only these three phases were run, and only at tt on the schematic. Other corners
and drops at other clock phases or during the precharge were not run at the transistor level. The
sequencer self-check covers those drops in Icarus.

Cascode gate bias
-----------------

The first release took vcas from an rppd divider at 0.85 of vdd, which tracks neither the threshold
nor the temperature. At ff, 125 C and 1.26 V, M4 ran in triode and the core drew 3.9 % above 14 times
the reference on the extraction, and at ss_cold M1 kept 27 mV above its saturation voltage on the
schematic (finding D3 of the design review). vcas now comes from a replica of M2 on a resistor, in
circuits/cascode_bias.sp:

- Mr sinks about 80 uA off the mirror's gate, held near M3's drain voltage by a wide cascode whose
  gate is also on bias.
- A PMOS mirror (Mpd, Mpo, 320 um at 0.26 um) feeds that current into vcas from the node top, which
  the divider switch Mdp opens in sleep as before.
- Mc is diode-connected at about M2's current density with its source raised on Rc, as M2's is on M1,
  so vcas follows M2's threshold and body effect, and M1's drain sits near the voltage across Rc.
- Rc is rhigh (1 um by 3.4 um, 4.9 kohm), whose -2300 ppm/K lowers M1's drain voltage hot and raises
  it cold.

The requirements pull in opposite directions. At ss_cold M1 needs its drain voltage at least 0.1 V
above the model's vdss, about 0.31 V. At ff_hot M4, whose drain is M3's gate, has VGS3 minus M1's
drain voltage to work with and needs the model's vdss, about 0.25 V, so M1's drain may sit at most
near 0.30 V there. A resistor of flat temperature coefficient cannot do both. The rhigh resistor
does, with 0.33 V at ss_cold and 0.27 V at ff_hot.

``make headroom`` (runs/headroom.txt, the schematic, since the extracted devices cannot be probed
for vdss) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 drain (mV)
     - M1 above vdss (mV)
     - M4 above vdss (mV)
     - vcas (mV)
     - Core current error (%)
   * - tt
     - 327
     - 99
     - 97
     - 982
     - -0.32
   * - ss_cold
     - 333
     - 127
     - 177
     - 1066
     - -0.73
   * - ss_hot
     - 316
     - 66
     - 103
     - 984
     - -0.62
   * - ff_cold
     - 314
     - 94
     - 97
     - 943
     - -0.21
   * - ff_hot
     - 273
     - 7
     - 44
     - 824
     - +0.43

At ff_hot M1 sits only 7 mV above vdss, which the requirement allows. The mirror still holds the
current there, because M3 sees the same drain voltage. The extracted sparams bench keeps printing
M1's drain voltage (vds_m1_mv), and the project row i_core_error holds the core current within
1.5 % of 14 times the reference at every corner.

Four attempts failed on the way, each on scratch copies of the circuits run by hand as operating
points at the five corners and the six crossings:

- A 40 um PMOS mirror at 250 uA starved at ss_cold. vcas must reach about 1.03 V there from a
  1.14 V supply, and the mirror's output fell into triode, so Mc took 150 uA of the 193 uA that Mr
  sank. The mirror is now 320 um long-channel devices in weak inversion at about 80 uA.
- A cascode on Mr with its gate on vcas latched the replica off. With vcas at zero the cascode is
  off, no current reaches Mpo, and vcas stays at zero. The operating point at ss_cold found that
  state (bias at the rail, no core current), and a wake from sleep starts in it. The cascode's gate is
  now on bias, which rises with the reference.
- With Rc of rppd, whose temperature coefficient is near zero, M1's margin at ss_cold and M4's at
  ff_hot could not both be met. A grid over Mc's width and Rc's value gave at best 0.10 V and 0 V.
  rhigh's coefficient opens the window.
- With M4 as two 12 um fingers and M4 saturated, the core still drew 1.5 % above 14 times the
  reference at tt and 3.1 % at ff_hot. M4 works at 0.3 V of VDS against about 0.9 V for M2, so
  DIBL puts M3's drain 20 to 35 mV below M1's. M4's fingers are now 15 um, which lowers its VGS by
  about that much. 14 and 16 um fingers gave -0.5 to +1.3 % and -1.5 to -0.1 % over the corners.

The replica's PMOS sources about 80 uA into 2 pF of Cbyp, so vcas settles in about 15 ns. The
wake bench on the schematic (``signoff sim signoff/babuwb.toml wake --corner tt,ss_cold,ff_hot
--schematic``, figures by ``python -m babuwb.figures wake`` on each run folder, since the bench's
own post refuses the schematic) read wake_ns 16.3 ns at tt, 20.3 ns at ss_cold and 80.1 ns at
ff_hot, where the dip at the release of finding D5 remains. Tone gain read 12.50, 13.26 and
10.64 dB, and active power 17.75 mW at tt.

Operating point lost at ss_cold on the extraction
   The first sign-off run of the new bias (``signoff run signoff/babuwb.toml``) lost the wake bench
   and the model's wake run at ss_cold to "Transient op failed, timestep too small", with every node
   of the core diverging, while the same bench on the schematic had run. In sleep the middle of the
   stacked reference switch, the node between Mr and its cascode, and top and pg behind the open Mdp
   are held by leakage alone, and at -40 C on the slow models that conductance all but vanishes. A
   1 Gohm resistor from any one of those nodes to vss let the operating point converge, on a copy of
   the run's deck. The configuration now sets rshunt=1e13, 10 Tohm from every node to ground, which
   carries at most 0.13 pA a node. The wake bench at ss_cold then read 20.4 ns on the extraction.

Operating point lost in sleep at the cold crossing
   After the headroom repair the first ``make crossings`` lost the sleep bench at the ss, bcs,
   1.14 V, -40 C crossing to the same "Transient op failed, timestep too small". The triode replica
   Me is off in sleep with its gate on bias, so rep and edge are now held by leakage as well. On a
   copy of the run's deck, rshunt=1e12 converged and read 0.845 uA, and 1e13 with a nodeset of
   iref at 1.1 V did not. The configuration now sets rshunt=1e12, at most 1.3 pA a node.

Bias headroom
-------------

The cascode bias above met its rows, but it held M1's drain down hot to make room for the mirror
(finding C1): M4's drain is M3's gate, so M1's drain could sit no higher than VGS3 less M4's vdss.
On the extraction the ss, bcs, 1.14 V, 125 C crossing put M1's drain at 223 mV, under vdss, with
S21 9.40 dB and NF 4.29 dB. The plan (architecture.md, "Bias headroom", as amended by findings B1
and B2) puts M1's drain in a window 75 to 125 mV above the model's vdss at every corner and
crossing, M4 at least 50 mV above its own, and the reference pin at most vdd less 0.25 V.

What was built, in circuits/bias_mirror.sp, circuits/cascode_bias.sp and circuits/wake_switches.sp:

- A drain shift for M4 (B1). Rs (rsil, 0.38 kohm) runs from M4's drain, now the node ref that the
  reference switch feeds, to M3's gate. Mt, a third 10 um finger of M4's device with its drain on
  bias, takes about 0.3 mA of the reference through Rs and hands it back to M3, so N stays 14. The
  shift is 77 mV cold to 157 mV hot, since rsil's +3100 ppm/K adds to the current's own rise. No
  follower is used, whose gate-source voltage would lift the pin over its ceiling.
- vcas from a replica of the stack. Me, two 10 um fingers with M1's gate on bias, carries the
  replica's 180 uA in triode, so its drain follows M1's saturation voltage over process and
  temperature; Rc (rhigh, 0.15 kohm) adds about 25 mV, and Mc, a narrow replica of M2 at 1.05 um,
  adds M2's gate-source voltage and about 0.2 V more. Mr's cascode Mrc has its gate on ref, and the
  PMOS mirror Mpd, Mpo is 0.4 um long, so the replica's current holds within 15 % as vcas nears the
  supply.
- A wider reference switch PMOS (200 um at 0.26 um, 25 fingers), which drops about 60 mV at 1 mA,
  25 mV less than before, so that the shift fits under the pin's ceiling at ss_hot.

``make headroom`` (runs/headroom.txt, the schematic, since the extracted devices cannot be probed
for vdss) reads, in mV but for the last column:

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 drain
     - M1 above vdss
     - M4 above vdss
     - Shift
     - Pin under vdd less 0.25 V
     - Core current error (%)
   * - tt
     - 333
     - 106
     - 209
     - 113
     - 144
     - +0.01
   * - ss_cold
     - 296
     - 89
     - 325
     - 99
     - 33
     - -0.43
   * - ss_hot
     - 350
     - 104
     - 226
     - 157
     - 30
     - -0.28
   * - ff_cold
     - 317
     - 97
     - 183
     - 81
     - 262
     - +0.19
   * - ff_hot
     - 383
     - 124
     - 52
     - 124
     - 291
     - +0.94
   * - ss_cold_bcs
     - 286
     - 78
     - 314
     - 77
     - 50
     - -0.42
   * - ff_hot_low
     - 364
     - 105
     - 64
     - 123
     - 168
     - +0.53
   * - ss_hot_bcs
     - 344
     - 96
     - 201
     - 123
     - 56
     - -0.23
   * - ff_cold_wcs
     - 332
     - 114
     - 189
     - 104
     - 243
     - +0.16
   * - tt_cold
     - 311
     - 94
     - 251
     - 91
     - 142
     - -0.14
   * - tt_hot
     - 378
     - 122
     - 127
     - 142
     - 153
     - +0.30

M1 sits 78 to 124 mV above its vdss, M4 at least 52 mV above its own (ff_hot) and the pin at least
30 mV under its ceiling (ss_hot, 1.14 V). On the extraction (``make crossings``, runs/crossings.txt)
the ss, bcs, 1.14 V, 125 C crossing reads M1's drain at 326 mV, S21 10.54 dB and NF 3.89 dB,
against the plan's 10.3 dB and 4.0 dB, which crossings.py now prints as bars of their own. The
replica's leg and Mt add nothing to the sleep sum beyond the wider PMOS's leakage: ``make
sleep-legs`` reads 3.84 uA at ff_hot on the schematic, the reference switch 0.55 uA of it.

Four attempts led there, each run as ``make headroom`` on the schematic at the five corners and six
crossings:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Outcome
   * - 1. The rsil shift and Mt, with vcas still from a replica of M2 on rhigh
     - M1's margin -81 to +10 mV: rhigh's sheet spread over the passive corners moves M1's drain
       further than the window is wide
   * - 2. The triode replica Me of M1, with Rc of rppd
     - the margin spread over corners and crossings 57 mV against the window's 50
   * - 3. A narrow Mc to raise the offset, with less Rc
     - spread about 51 mV and a tilt up with temperature; a longer Mc spread more, and Rc of rhigh
       widened the spread again
   * - 4. Mrc's gate on ref and Mpd, Mpo at 0.4 um
     - spread about 46 mV, window met. M4 at ff_hot then needed a shift of about 110 mV, which the
       pin's ceiling at ss_hot did not leave until the reference PMOS went from 120 to 200 um
       (25 mV less drop, 0.17 uA more leakage at ff_hot)

M4's finger width sets the core current error: the first release's 15 um fingers read -1.7 % at a
corner with the shift in place, and 10 um fingers, with Mt beside them, read -0.43 to +0.94 %. Mr
was doubled to about 180 uA so that Mc, at the same current density, could be drawn at 1.05 um.

Reference switch and sleep current
----------------------------------

The sleep row counted the supply alone, while the open reference switch leaked 1.32 uA into iref at
ff_hot, which the chip's supply provides too (finding D6). The sleep bench now prints the sum,
i_sleep_total_ua, and the project row sleep_current_total holds it at 5 uA at ff_hot.

The switch was a 40 um NMOS and an 80 um PMOS at 0.13 um. At ff_hot the NMOS leaked 0.38 uA and
the PMOS 0.94 uA. We tried longer and stacked devices on operating points of the schematic in
sleep, run by hand:

.. list-table::
   :header-rows: 1

   * - Switch
     - NMOS leak (uA)
     - PMOS leak (uA)
   * - 40 um NMOS, 80 um PMOS, both 0.13 um (first release)
     - 0.38
     - 0.94
   * - 80 um NMOS and 160 um PMOS, both 0.26 um
     - 2.89
     - 0.33
   * - two 80 um NMOS stacked, 160 um PMOS at 0.26 um
     - 0.17
     - 0.34
   * - both stacked at 0.13 um, sharing the middle node
     - 0.00
     - 0.78
   * - two 60 um NMOS stacked, 120 um PMOS at 0.26 um (taken)
     - 0.13
     - 0.25

A longer NMOS leaks more in this kit, so the NMOS is stacked at 0.13 um and the PMOS lengthened.
The switch drops 93 mV at 1 mA at ss_cold, as before, and 108 mV at tt against 92 mV.

``make sleep-legs`` (runs/sleep_legs.txt) runs the sleep bench on the schematic at ff_hot with the
sequencer and its buffers on a supply source of their own, and reads the replica's supply through
Mdp:

.. list-table::
   :header-rows: 1

   * - Leg
     - Current at ff_hot (uA)
   * - Reference switch, into iref
     - 0.38
   * - Clock gate, cells and switch buffers
     - 1.77
   * - Replica leg, through the open Mdp
     - 0.45
   * - Rest of the core (M1 and M2, mirror, clamps, inverters, Rbias short)
     - 1.10
   * - Sum
     - 3.71

The replica's 320 um PMOS would leak 0.64 uA with its sources on vdd. Stacked behind the open Mdp it
leaks 0.45 uA.

Source resistance
-----------------

Extraction is capacitance only, so the wiring resistance of the 14 mA path is never simulated. We
put a resistor between M1's sources and vss in a scratch copy of the schematic and ran the S
parameters from 3.1 to 5.0 GHz by hand:

.. list-table::
   :header-rows: 1

   * - Resistance (ohm)
     - S21 at 3.1 GHz, tt (dB)
     - S21 at 3.1 GHz, ss_hot (dB)
   * - 0
     - 12.00
     - 10.92
   * - 0.05
     - 11.94
     - 10.87
   * - 0.1
     - 11.88
     - 10.81
   * - 0.25
     - 11.69
     - 10.65
   * - 0.5
     - 11.38
     - 10.39

Each 0.1 ohm in M1's source costs about 0.12 dB across the band, so the own rule script holds the
source and drain paths under 0.1 ohm.

Path resistance with the cuts (C3)
----------------------------------

The rule script gated the two paths on metal alone and printed them with the cuts, 0.175 ohm for M1's
source and 0.204 ohm for M2's drain (finding C3). It now gates them with each cut at the ITF's RPV.
A solve of the same network with one cut level at a time made ideal (a scratch script on the
rule script's own Network class, on the GDS of each attempt) splits the figures of attempt 3 below.
Each part is the fall when its level alone is made ideal, so the parts do not add up exactly:

.. list-table::
   :header-rows: 1

   * - Part
     - M1's source (ohm)
     - M2's drain (ohm)
   * - Metal alone
     - 0.048
     - 0.050
   * - Via1, the kit PCell's row in each strip
     - 0.025
     - 0.027
   * - Via2, strip to bar
     - 0.039
     - 0.042
   * - Via3 and Via4, up the bars
     - 0.030
     - 0.038
   * - All together
     - 0.142
     - 0.158

Three attempts were made, each measured by the rule script at 15 mA on the drawn GDS:

.. list-table::
   :header-rows: 1

   * - Attempt
     - M1's source (ohm)
     - M2's drain (ohm)
     - Outcome
   * - Before (first release's bars, Via2 at V2.b1's 0.29 um)
     - 0.175
     - 0.204
     -
   * - 1. Via2 of the 14 mA strips at V2.b's 0.22 um, since a 0.2 um strip holds one row and V2.b1
       binds only arrays of more than three by three
     - 0.170
     - 0.198
     - kept
   * - 2. vss and d bars widened to 3.0 to 4.2 um and x bars narrowed to 1.4 um, with a TopMetal1
       plate across each column joining the x bars
     - 0.134
     - 0.150
     - Metal2 of an x strip at 1.68 mA/um against 1.6: with the x bars narrow the strips carry
       current from one x bar to the other near the gap
   * - 3. x bars at 1.8 and 1.6 um in the input column and 1.8 um in the cascode column
     - 0.142
     - 0.158
     - kept; Metal2 1.56 mA/um. DRC and LVS pass (``signoff run signoff/babuwb_core.toml --only
       drc,lvs``)

Neither path reaches 0.1 ohm, and both stand open in signoff/pending with these figures. The single
row of Via1 (the PCell's, at 0.485 um) and of Via2 in each 0.2 um strip gives 0.06 to 0.07 ohm on
its own, and the bars share each strip's 11.9 um between two nets. The kit's rfnmos with two contact
rows (cnt_rows=2) gives 0.69 um Metal2 strips with two rows of each cut, which would halve that
part, but it moves the strip pitch from 0.52 to 0.93 um, so the columns grow from 15 to 26 um tall
and the source and drain diffusion nearly doubles, which adds capacitance at x and d. That is a
redrawing of the core with every extracted row to run again, and it was not tried here. With the
source resistance table above, 0.142 ohm costs about 0.17 dB of S21, which no simulated figure
holds.

Runs behind finding E2
----------------------

We split the S21 shortfall at ss_hot_bcs with the sparams bench on the extracted core as it stood
before the changes to Ld and Rsh (Ld 2.4 nH, no shunt). Each run is ``signoff sim`` on a scratch copy
of signoff/babuwb.toml with extra corners, as ``make crossings`` writes it, at the corner named. The
least S21 lies at 3.1 GHz in every run.

.. list-table::
   :header-rows: 1

   * - Transistors, 1.14 V, 125 C
     - Resistors
     - Capacitors
     - Least S21
     - Peak S21
   * - ss (ss_hot)
     - wcs
     - wcs
     - 10.49 dB
     - 11.94 dB at 4.76 GHz
   * - ss
     - bcs
     - wcs
     - 9.94 dB
     -
   * - ss
     - wcs
     - bcs
     - 10.39 dB
     -
   * - ss (ss_hot_bcs)
     - bcs
     - bcs
     - 9.85 dB
     - 11.25 dB at 4.82 GHz

The resistor corner takes 0.55 dB of the 0.64 dB and the capacitor corner 0.10 dB. Rf alone (rppd
w 4 um, l 5.5 um, in an operating-point deck) reads 416 ohm at wcs and 343 ohm at bcs at 125 C, and
374 ohm typical at 27 C. The locked ss_hot corner therefore pairs the least gm with the largest Rf,
which hides most of the loss of gm, while the crossing pairs it with the smallest. The second part
is the tilt of the band, since 3.1 GHz lies 1.4 dB under a peak near 4.8 GHz on the extraction.

Other levers were measured on scratch copies of the first cut's schematic, with wire loads. Each
0.3 um more length of Rf (about 20 ohm) gave 0.15 dB at the crossing and cost 0.3 dB of S11 at
ss_hot. Lin of 2.6 nH in place of 2.2 nH gave 0.23 dB and took S11 at ss_hot from -8.30 to -7.21 dB.
Mirror fingers (M3) of 10 um in place of 12 um, which raise the core current to 16.5 mA, gave
0.20 dB but left M1 with no drain margin at ss_cold (-8 mV). Ld is the lever that costs no other row.

On the committed core with Rsh, Ld moves the figures as below. Each column is one run of sparams at
the five corners and the six crossings, with Ld changed in a scratch copy of circuits/babuwb_rf.sp
and the bench's ld_series to match.

.. list-table::
   :header-rows: 1

   * - Ld
     - 2.7 nH
     - 3.3 nH
     - 3.6 nH
     - 4.0 nH
   * - S21 at ss_hot_bcs
     - 9.99 dB
     - 10.28 dB
     - 10.36 dB
     - 10.42 dB
   * - S21 at ss_hot
     - 10.66 dB
     - 10.98 dB
     - 11.07 dB
     - 11.14 dB
   * - S11 at ss_hot
     - -8.37 dB
     - -8.35 dB
     - -8.31 dB
     - -8.22 dB
   * - k at ff_cold_wcs
     - 1.129
     - 1.127
     - 1.126
     - 1.125
   * - Flatness at tt
     - 1.13 dB
     - 0.93 dB
     - 0.86 dB
     - 0.80 dB

With Ld at 3.6 nH a copy of the project ran every bench of ``make crossings`` and the locked
corners (sparams, noise, wake, sleep at ff_hot, and sparams with 20 mismatch samples at tt). Every
binding row was met at every corner and crossing. The least S21 read 11.07 dB at ss_hot and 10.36 dB at ss_hot_bcs,
S11 -8.31 dB at ss_hot, NF 3.74 dB at ss_hot and 3.94 dB at ss_hot_bcs, k 1.126 at ff_cold_wcs,
the tone gain 11.12 dB at ss_hot_bcs, and active power 18.01 mW at tt. Flatness read 0.81 to
0.91 dB at every corner and crossing, so the stretch row is met as well. We took 3.6 nH.

Before the shunt, k at ff_cold_wcs read 0.986 at 19.95 GHz, where S22 is -0.08 dB, so k rests on
a small output loss. The off-core inductors moved it little. Ld of 4.0 nH gave 1.014, and Lf of 3.0
or 3.5 nH with it 1.020 or 1.027. Rp of 33 ohm (a resistor added across Lf in a scratch copy) added
0.024 at Ld 3.2 nH.

Runs behind finding C2
----------------------

Each run below edits one element in copies of the netlists (run.sp and cells.spice) of the first
sparams_wide run at the corner named, on the extracted core before the damper, and runs ngspice on
them by hand. The figures are read by babuwb.sparams as the bench's post reads them. Lf of 1.25 nH
was a diagnosis only, since the inductor model stays as the specification gives it.

.. list-table::
   :header-rows: 1

   * - Change
     - k_min at ss_cold
     - k_min at ff_cold
   * - None
     - 0.843 at 28.5 GHz
     - 1.087 at 29.4 GHz
   * - Rsh open
     - 0.610 at 28.6 GHz
     - 0.831 at 29.9 GHz
   * - Rsh about 4 kohm (l 7.2 um)
     - 0.731 at 28.5 GHz
     - 0.965 at 29.6 GHz
   * - Rsh about 1 kohm (l 1.8 um)
     - 1.045 at 28.3 GHz
     - 1.172 at 6.76 GHz
   * - Rp open
     - -1.027 at 14.8 GHz
     - -0.992 at 14.8 GHz
   * - Rp about 100 ohm (w 2 um)
     - 0.631 at 27.2 GHz
     - 0.975 at 29.6 GHz
   * - Rp shorted
     - 0.980 at 28.3 GHz
     - 1.119 at 29.0 GHz
   * - Rf open
     - -0.026 at 21.9 GHz
     - 0.071 at 22.0 GHz
   * - Rf halved (l 2.75 um)
     - 1.062 at 15.1 GHz
     - 1.130 at 11.2 GHz
   * - Cf halved in area
     - 0.844 at 28.5 GHz
     - 1.086 at 29.4 GHz
   * - Lf 1.25 nH
     - 0.862 at 28.5 GHz
     - 1.060 at 29.3 GHz
   * - Cin halved in area
     - 0.843 at 28.5 GHz
     - 1.087 at 29.4 GHz
   * - Cout halved in area
     - 0.868 at 28.4 GHz
     - 1.120 at 29.3 GHz
   * - No pad at rfin, or none at rfout, or 200 fF at rfout
     - 0.843 at 28.5 GHz
     - 1.087 at 29.4 GHz
   * - No wiring capacitor
     - 1.148 at 6.46 GHz
     - 1.165 at 6.31 GHz
   * - No wiring capacitor from d to x (117 fF)
     - 1.144 at 6.61 GHz
     - 1.164 at 6.46 GHz

k is unchanged by a lossless element at a port, so the pads and Cin cannot mend it. The d-to-x
capacitance bypasses M2 and feeds the output back to M1's drain, and above 20 GHz the only loss at
the output is what Rf, Rp and Rsh give. Lowering that capacitance would mean moving M2's bars,
which the work on the current path's vias is changing at the same time, so the mend adds loss at the
output instead.

Two ways of adding that loss were compared on the same copies. The in-band figures here are read on
the decade grid's points in the band, so they sit up to 0.3 dB away from the band sweep of the
sparams bench. k at ff_cold_wcs comes from copies of the crossing's run.

.. list-table::
   :header-rows: 1

   * - Output loss
     - k_min at ss_cold
     - k_min at ff_cold_wcs
     - S21 at ff_hot
     - S11 at ss_hot
   * - Rsh 2 kohm (l 3.6 um)
     - 0.843
     - 0.730
     - 10.54 dB
     - -8.69 dB
   * - Rsh l 1.8 um
     - 1.045
     - 0.910
     - 10.42 dB
     - -8.59 dB
   * - Rsh l 1.5 um
     - 1.119
     - 0.976
     - 10.38 dB
     - -8.55 dB
   * - Rsh l 1.2 um
     - 1.165
     - 1.069
     - 10.32 dB
     - -8.50 dB
   * - Rsh 2 kohm, 50 ohm and 50 fF
     - 1.135
     - 1.132
     - 10.56 dB
     - -8.60 dB
   * - Rsh 2 kohm, 50 ohm and 70 fF
     - 1.146
     - 1.142
     - 10.56 dB
     - -8.54 dB
   * - Rsh 2 kohm, 30 ohm and 100 fF
     - 1.151
     - 1.145
     - 10.57 dB
     - -8.46 dB

A shorter Rsh costs S21 in step with the k it gives, while the series RC costs none and about
0.1 dB of S11. With 50 ohm and 50 fF (ideal elements) the noise decks of the same runs read NF
3.924 dB at ff_hot against 3.923 dB. On the drawn damper, a Cdamp of 4.5 um in place of 5.8 um gave
back 0.07 dB of S11 at ss_hot and took k at 28.5 GHz at ss_cold from 3.2 to 2.0, so 5.8 um was kept.

The drawn damper adds two devices and the net damp. DRC and LVS pass (``signoff run
signoff/babuwb_core.toml --only drc,lvs``, 42 devices and 23 nets in netgen). The figures of the
extracted core before and after it are below. Each column pair is from ``signoff sim
signoff/babuwb.toml sparams noise sparams_wide --samples 0 -j 2``.

.. list-table::
   :header-rows: 1

   * - Corner
     - k_min to 40 GHz
     - delta_max to 40 GHz
     - k_min to 20 GHz
     - S21
     - S11
     - NF
   * - tt
     - 1.153 at 7.41 GHz, 1.169 at 6.46 GHz
     - 0.935, 0.920
     - 1.153, 1.169
     - 12.25, 12.27 dB
     - -10.35, -10.31 dB
     - 2.783, 2.784 dB
   * - ss_cold
     - 0.843 at 28.5 GHz, 1.143 at 6.61 GHz
     - 0.937, 0.919
     - 1.059, 1.143
     - 12.98, 13.00 dB
     - -10.23, -10.13 dB
     - 2.161, 2.162 dB
   * - ss_hot
     - 1.189 at 7.08 GHz, 1.212 at 6.17 GHz
     - 0.935, 0.918
     - 1.189, 1.212
     - 11.18, 11.21 dB
     - -8.39, -8.25 dB
     - 3.704, 3.705 dB
   * - ff_cold
     - 1.087 at 29.4 GHz, 1.159 at 6.61 GHz
     - 0.935, 0.921
     - 1.147, 1.159
     - 12.48, 12.50 dB
     - -11.61, -11.73 dB
     - 2.251, 2.252 dB
   * - ff_hot
     - 1.238 at 6.46 GHz, 1.250 at 6.17 GHz
     - 0.933, 0.920
     - 1.238, 1.250
     - 10.45, 10.47 dB
     - -9.18, -9.15 dB
     - 3.923, 3.924 dB

At the crossings (the same bench on a scratch copy with the corners of ``make crossings``) k_min
went from 0.730 at 29.9 GHz to 1.138 at 6.31 GHz at ff_cold_wcs and from 0.981 at 28.8 GHz to
1.149 at 6.61 GHz at tt_cold. The other four crossings read 1.177 to 1.299 after, all between 6.0
and 6.6 GHz.

The cascode bias is due to move M1's drain voltage, so Rc of the replica was changed in copies of
the damped core's runs to shift it. k_min barely follows it, and k at 28.5 GHz stays above 2.8.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1's drain
     - k_min
     - k at 28.5 GHz
   * - ss_cold
     - 320, 333, 355 mV
     - 1.145, 1.143, 1.140
     - 3.23, 3.22, 3.21
   * - ff_hot
     - 257, 273, 322 mV
     - 1.265, 1.250, 1.221
     - 3.55, 3.44, 3.25
   * - ff_cold_wcs
     - 419, 445, 507 mV
     - 1.139, 1.138, 1.137
     - 2.84, 2.84, 2.86

Clock spur in reception (D4)
----------------------------

The clock gate of wake_seq used to open on enable and rst_n and stay open while ready was high, so
the five flops, the clock tree and its dummy load toggled at 62.4 MHz while the amplifier received.
The 64th harmonic, 3993.6 MHz, lies in the band, and the sequencer shares vdd and vss with the
amplifier. The gate's enable is now awake and not done (``awake_n & ~done`` in rtl/wake_seq.sv),
so the gate closes at the edge that raises ready and opens again only after a drop of enable or
rst_n has cleared the chain. Sleep is unchanged. In the routed netlist the enable is the precharge
net itself (the sg13g2_nor2b_2 output), and the flow drops the clear net's buffer, so the
sequencer holds 19 cells in place of 20.

Spur bench
~~~~~~~~~~

benches/spur.sp runs the whole macro at transistor level, as the sleep bench does: the extracted
core with its off-core inductors, the routed sequencer of build/seq/wake_seq_routed.sp and the three
sg13g2_buf_4 switch drivers, every kit cell extracted from its layout. The method is:

- The amplifier, the sequencer and the buffers share one vdd node, fed from an ideal source through
  0.5 ohm and 1 nH of bond wire. vss is ideal, and the reference mirror sits on ideal supplies.
  (Since the mend at the end of this section the sequencer and its buffers sit on vdd_seq, behind a
  bond wire of their own.)
- rst_n and enable are high after a reset pulse from 1 to 10 ns, and the 62.4 MHz clock has 100 ps
  edges from 2 ns on. rfin has a 50 ohm source with no tone and rfout a 50 ohm load, each with
  the pad model of the other benches.
- The transient runs 20 clock periods (322.513 ns) with a fixed step of 7.825 ps, a 2048th of a
  clock period, which puts 32 points on each period of the 64th harmonic.
- An ac run of the same netlist at 3993.6 MHz gives S21 as twice v(rfout) for 1 V behind the 50 ohm
  source. Its operating point takes the sources' dc values, awake, but the flops have no defined dc
  state, so a switch pair controlled by vsmall grounds the precharge buffer's input for that run
  alone. In the transient the pair is a 1 mohm series element.
- The post (``babuwb.figures spur``, babuwb/spur.py) resamples v(rfout) onto 2048 points a clock
  period over the last 8 whole periods (194.3 to 322.5 ns), checks that ready rose before them,
  and takes the amplitude at 3993.6 MHz with a periodic Hann window. Every harmonic of the clock
  falls exactly on a bin, so none leaks into another, and the window keeps the slow settling of
  the bias out of the bin. The power into 50 ohm is spur_out_dbm, and spur_in_dbm is that less S21
  in dB.

tests/test_spur.py checks the post on synthetic runs with a spur of known power beside other
harmonics and a decaying offset (within 0.01 dB from -80 to -130 dBm), and on a window of 7.5
periods, a harmonic off the clock, a window that starts before ready, a truncated run, steps too
coarse for 4 GHz and missing files, each of which must fail.

The row spur_in holds spur_in_dbm at most -100 dBm at tt, 13 dB under the thermal noise of a 500 MHz
channel (-87 dBm). The bench takes about 8 minutes on one core and has ``minutes = 15``.

Figures
~~~~~~~

Each column is one run of ``signoff sim signoff/babuwb.toml spur --corner tt --samples 0``. "Before"
ran on the routed netlist of the earlier RTL (commit bfdd31f), as ``make build`` wrote it. A first
pair of runs, with rst_n low from the start of the transient, read the same figures to the last
digit printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (gate open in ready)
     - After (gate closed in ready)
   * - spur_out_dbm
     - -70.04
     - -85.49
   * - S21 at 3993.6 MHz (dB)
     - 12.60
     - 12.60
   * - spur_in_dbm
     - -82.64
     - -98.09
   * - ready_ns (from the start of the run)
     - 82.80
     - 82.80

Closing the gate took 15.5 dB off the spur, which still misses the row by 1.9 dB. The harmonics
of the clock at the output, read from the same runs in the same way, lie within 3 dB of each other
from the 16th to the 96th before, and rise from -91.9 to -83.8 dBm over the same range after. The
odd ones near the band (63rd, 65th) sit 17 to 33 dB under the even ones, because the rising and the
falling clock edge draw nearly the same pulse half a period apart. With the gate closed the clock
still toggles the latch and inverters of sg13g2_lgcp_1 at every edge.

The sequencer bench (``make seq-bench``) now counts every rising edge of the gated clock while
ready is high as a failure, and prints the count as gated_edges_in_ready:

.. list-table::
   :header-rows: 1

   * - RTL
     - gated_edges_in_ready
     - failures
   * - earlier RTL (bfdd31f), in a scratch copy
     - 5751
     - 5751
   * - gate closed in ready
     - 0
     - 0
   * - gate closed, with tests/cases/fault_enable_drop_kept.patch applied to a copy (build/seqfault)
     - 0
     - 31105

The planted fault still applies (its second hunk's line numbers moved by four) and is still caught
with the same count as before. With the new RTL, ``make seq-reset`` read samples = 590794 and
unknown_outputs = 0, and ``make seq-check`` and ``make seq-check-cells`` each read checks = 3251,
unknown_outputs = 0 and failures = 0. ``make flow`` read setup slack 15.027 and 15.606 ns, hold
slack 0.284 and 0.120 ns (slow and fast) and no route violations, against 15.025, 15.604, 0.289 and
0.122 ns before. The sleep bench on the rebuilt routed netlist (``signoff sim signoff/babuwb.toml
sleep --corner ff_hot --samples 0``) read 3.43 uA of supply current and 3.97 uA with the reference
pin, against 5 uA.

Decoupling attempt
~~~~~~~~~~~~~~~~~~

The spur scales with the impedance of vdd at 4 GHz, so we let the sequencer's flow fill its empty
rows with sg13g2_decap_8 and sg13g2_decap_4 in place of the plain fill cells (FILL_CELLS in
flow/config.mk), with a [[cell]] entry for each so that they are extracted. The flow placed 269
decap_8 and 5 decap_4 with the same slack and no route violations. The runs read:

.. list-table::
   :header-rows: 1

   * - Run
     - Without decaps
     - With decaps
   * - spur_in_dbm, spur at tt
     - -98.09
     - -113.64
   * - spur_out_dbm, spur at tt
     - -85.49
     - -100.76
   * - S21 at 3993.6 MHz, spur at tt (dB)
     - 12.60
     - 12.89
   * - i_sleep_total_ua, sleep at ff_hot
     - 3.97
     - 5.43
   * - idd_sleep_ua, sleep at ff_hot
     - 3.43
     - 4.89
   * - spur bench wall time
     - 7.6 min
     - 21.3 min
   * - sleep bench wall time
     - 1.3 min
     - 3.6 min

The decaps meet the spur row with 13.6 dB to spare, but they leak 1.46 uA at ff_hot and take the
sleep total over its 5 uA, and the extra devices nearly triple both benches' run time. The sleep
run with decaps needed ``minutes = 5``. The decaps were therefore not kept.

Second attempt, a partial decap fill. flow/decap_taps.tcl, run as the flow's TAPCELL_TCL, placed an
sg13g2_decap_8 at every 7 um of each row in a checkerboard, 81 cells in all, with the plain fill
kept and an extracted [[cell]] entry for the decap. ``make build`` read setup slack 15.006 and
15.598 ns, hold slack 0.291 and 0.122 ns and no route violations. ``signoff sim signoff/babuwb.toml
spur --corner tt --samples 0`` read spur_in_dbm -99.13 dBm (spur_out_dbm -86.50, S21 12.63 dB) in
12.4 minutes, and the sleep bench at ff_hot read i_sleep_total_ua 4.40 (idd_sleep_ua 3.87). A
third of the full fill's capacitance bought 1.0 dB, not the third of 15.5 dB that a capacitive
supply impedance would give, so it was not kept either.

Third attempt, the size of a decap in the core. The reason for the small return shows in a scratch
copy of the spur bench with an ideal capacitor cdec from vdd to vss (benches/scratch_spur_c.sp and
build/scratch/spurc.toml, a copy of signoff/babuwb.toml with ``at = {cdec = [...]}`` on spur_in,
run with ``signoff sim build/scratch/spurc.toml spur --corner tt --samples 0 -j 3``, both files
deleted after the run):

.. list-table::
   :header-rows: 1

   * - cdec
     - spur_in_dbm
     - spur_out_dbm
     - S21 at 3993.6 MHz (dB)
   * - none (the run above the first attempt)
     - -98.09
     - -85.49
     - 12.60
   * - 2 pF
     - -92.60
     - -80.91
     - 11.70
   * - 5 pF
     - -106.88
     - -94.06
     - 12.82
   * - 10 pF
     - -114.35
     - -101.50
     - 12.85

The bond wire's 1 nH resonates with the chip's supply capacitance, and 2 pF more moves the
resonance onto the band: the spur rises by 5.5 dB and S21 drops by 0.9 dB, since Ld returns to the
same node. A small added capacitance first moves the resonance toward the band before a large one
pulls the impedance down, which is why a third of the fill bought so little. Meeting the row with
margin takes 5 pF or more, a MIM of at least 58 by 58 um (the size of Cin). The largest free corner
of the drawn core is about 60 by 33 um, read off doc/figures/layout.png, so the core would grow, and
the capacitor would put a supply resonance near 2.2 GHz. A MIM decap was therefore not drawn.

The mend: a supply pin of the sequencer's own. The routed sequencer and its three switch buffers now
take their supply from a macro pin vdd_seq, bonded apart from vdd; vss stays shared. This departs
from the plan's macro pins, which give one supply for analog and logic. With no current of the
logic in the amplifier's bond wire, only the buffers' static outputs and the shared (ideal) vss
couple the clock to the amplifier. The same scratch way (benches/scratch_spur_sep.sp, both bond wires
of 1 nH and 0.5 ohm from one board supply) read spur_in_dbm -135.78 dBm, spur_out_dbm -123.11 and
S21 12.67 dB, and benches/spur.sp now holds that circuit. Its own run, ``signoff sim
signoff/babuwb.toml spur --corner tt --samples 0``, read the same figures to the last digit printed,
so the row spur_in is met and leaves signoff/pending. The benches with an ideal supply (sleep,
model) feed vdd_seq from the vdd source, so the sleep bench's i(Vdd) is still the whole macro's
supply current, and the sleep-legs bench already had a source of its own for the logic.

The bench's vss is ideal, as in every bench of the project, so the figure leaves out the ground
bounce of a shared vss bond and coupling through the substrate. It is the figure of the vdd path
alone.

Noise while waking
------------------

The model now gives the amplifier's NF at every bias point of the wake and in precharge, and the
sensitivity loss takes the NF at each instant in place of the settled NF. The model's NF is compared
with the whole circuit's at every corner, its release follows the sequencer's RTL, and a record that
is not finite or out of range stops the burst table.

Noise at each bias point
   The cascode_noise run now covers all ten bias points. Two fixtures (50 and 50 ohm, 10 and
   250 ohm) with three outputs each give six densities for the four unknowns of C. At tt they give
   the same NF as the nine densities of three fixtures to within 1e-8 dB at every point and
   frequency, and save a third of the noise runs, which take about 0.3 s each.

Noise of the precharge short
   The bias run adds a noise run of v(g) at 1 mA, active and with Rbias shorted, beside the AC probe
   that already gave the short's admittance. The short-circuit noise currents of elements in
   parallel at a node add, so the short's noise current is the gate's noise voltage density over
   \|Zg\|^2 with Rbias shorted, less the same without. At 4 GHz at tt it is 3.6e-23 A^2/Hz, about 1.5
   times 4kT Re(Y) of the short's admittance at 27 C, so it is not the thermal noise of a resistor. The model adds it at the gate with the admittance. Both come from the 1 mA point, so the
   precharge table at lower currents keeps the short of the settled mirror.

Whole-circuit NF
   The amplifier block also runs amplifier_noise.sp, the noise bench's circuit and reading (noiseless
   port resistors, NF from the input-referred density) on the model's grid of 20 points from 3.1 to
   5.0 GHz, active and with Rbias shorted. The project rows model_nf and model_nf_precharge hold the
   greatest difference over the band within 0.3 dB at every corner.

Release from the RTL
   The wake block releases the precharge 2 + PRECHARGE_CYCLES gated edges after the first clock edge
   that follows enable, with PRECHARGE_CYCLES read from the sequencer's RTL. The clock period and the
   0.5 ns from a rising edge to enable are those of the wake bench. The d_cosim wrapper sets the
   parameter again, and the bench stops where the two differ, because the wake bench would then
   simulate another sequencer than the one synthesised. The release is printed as model_release_ns.
   A scratch copy of the project under build/ with 5 cycles in both files read model_release_ns and
   model_wake_ns of 111.68 ns at ff_hot, against 79.63 ns with 3 (``signoff sim signoff/babuwb.toml
   model --corner ff_hot --samples 0`` in the copy). With 5 in the RTL and 3 in the wrapper the bench
   stopped before its first run and named both files.

Records
   The model bench checks its record before writing it, and babuwb/bursts.py checks it again on
   reading. A time, envelope, NF or supply power that is not finite, a time that does not increase,
   an envelope below 0 or more than 6 dB over its settled value, an NF under 0 dB, or a gain, settled
   NF or sleep power that is not a finite positive number stops the corner with the field named. The
   corner is written as FAILED and the command exits 1. Before, a NaN envelope gave a loss of inf and
   exit 0. The loss function refuses the same inputs and stops where no signal is received over the
   preamble. The supply power is only held finite, since the supply current reverses for a moment at
   the enable edge.

Noise path tests
   Every earlier noise test had a purely resistive network, whose transfers are real. The new test
   composes a ladder of lossy reactive parts with inner nodes at one temperature and compares its NF
   with 1 + (T/T0)(1/GA - 1), GA from the ladder's ABCD matrix, at T0 and 400 K. A second test checks
   2kT(Y + Y^H) of a lossy element alone, and noise_figure_db now refuses an output density with an
   imaginary part (a correlation that is not Hermitian) or a negative one. Each slip below was made
   in a scratch copy of babuwb/model.py under build/ and tests/test_model.py was run against it.

   .. list-table::
      :header-rows: 1

      * - Slip
        - Tests that fail
      * - conjugate dropped in T C T^H of the reduction
        - the ladder at T0 and 400 K
      * - conjugate dropped on the output row of z C z^H
        - the ladder at T0 and 400 K
      * - conjugate dropped in 2kT(Y + Y^H)
        - the ladder (through the Hermitian check) and the lossy element
      * - sign of the noise temperature
        - the ladder, the lossy element, the 3 dB pad and the two pads by Friis
      * - sign of the reduction's transfer
        - the ladder, the lossless line and the two pads by Friis

   With the Hermitian check taken out as well, the two slips in the transfer still fail the ladder by
   value. The dropped conjugate in 2kT(Y + Y^H) then fails only the lossy element's test, because the
   real part of z (Y + Y^T) z^H equals that of z (Y + Y^H) z^H.

The figures below are from the run behind runs/bursts.txt, the two steps of ``make bursts`` with two
jobs in place of five, on 2026-12-24::

   signoff sim signoff/babuwb.toml model -j 2 > build/bursts.log
   build/venv/bin/python -m babuwb.bursts build/signoff/babuwb.sim.model/spec/model runs/bursts.txt runs/sensitivity_lead.csv

An earlier run with ``--samples 0 -j 2 --out build/try_model_all`` gave the same figures. The loss
before is that of the previous revision's babuwb/bursts.py, which takes the settled NF, on the same
records (``git archive bfdd31f babuwb`` unpacked under build/before and run there with the same
arguments). At tt it agrees with the previous revision's own bench and burst code
(``signoff sim signoff/babuwb.toml model --corner tt --samples 0`` at bfdd31f, 0.0359 dB).

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_error_db
     - nf_precharge_error_db
     - NF at 4 GHz, active / precharge, model / circuit (dB)
     - Model NF at 4 GHz at 0.3 mA of reference (dB)
     - Loss of a 1 us preamble with no lead, before / after (dB)
   * - tt
     - 0.025
     - 0.021
     - 2.43 / 2.76, 2.44 / 2.77
     - 3.64
     - 0.036 / 0.055
   * - ss_cold
     - 0.023
     - 0.021
     - 1.89 / 2.15, 1.90 / 2.16
     - 2.84
     - 0.043 / 0.058
   * - ss_hot
     - 0.030
     - 0.025
     - 3.21 / 3.52, 3.22 / 3.53
     - 4.63
     - 0.045 / 0.063
   * - ff_cold
     - 0.022
     - 0.018
     - 1.97 / 2.37, 1.98 / 2.38
     - 2.99
     - 0.035 / 0.057
   * - ff_hot
     - 0.027
     - 0.019
     - 3.28 / 3.84, 3.29 / 3.85
     - 4.84
     - 0.034 / 0.064

The model's NF is 0.01 dB under the circuit's at 4 GHz and 0.02 to 0.03 dB under it at 5 GHz, in
both states. The noise rise adds 0.014 to 0.030 dB to the loss, and the design review's estimate of
about 0.06 dB at tt holds. A lead of 80 ns still removes the loss at every corner (under 0.0005 dB), and the 64 us
preamble loses at most 0.0014 dB (ss_hot).

The datasheet's table of schedules follows runs/bursts.txt. Its sensitivity_loss.png was redrawn
from runs/sensitivity_lead.csv with read_sensitivity, draw_sensitivity and save of
babuwb/datasheet.py alone, because ``make datasheet-figures`` needs a whole signoff run folder. Its
other figures keep the clean-clone CI run of revision 890f347.

The model bench took 47 s at tt before and 71 s after, alone, and 61 to 93 s a corner with two
corners side by side, so its minutes went from 3 to 4. The noise runs of the cascode at every bias
point take about 20 s of it.

Rbias in two pieces in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of 12903af, the first with both the model's noise and the partial precharge
short, read the model 0.07 to 0.12 dB off the circuit's NF and 0.026 to 0.070 dB off its S21, against
0.02 to 0.03 dB and at most 0.02 dB on the core with one Rbias. The rows held (0.3 and 0.5 dB), but
the model still had Rbias as one 2 kohm piece from the gate to AC ground. In the drawn core the
precharge switches and the bias_mid track hang on the node between the two pieces: the extraction at
tt holds 31.6 fF of wiring from bias_mid to nets that are AC ground (15.8 fF of it to bias), and the
five switches add their drains and overlaps. At 4 GHz some 56 fF is about 700 ohm, so it shunts much
of Rbias1, and the gate sees roughly 1.2 kohm of real part in place of 2 kohm.

element_rbias in benches/model/elements.inc is now the two drawn pieces with Cmid of 56 fF across
Rbias1's far end (the 31.6 fF of wiring and a hand estimate of about 24 fF for the switches, from
their drawn areas). ``signoff sim signoff/babuwb.toml model --corner tt --samples 0`` first tried it
with the file changed in place (nf_error_db 0.090 to 0.016 dB, s21_error_db 0.046 to 0.034 dB at
tt), and the run at every corner (``signoff sim signoff/babuwb.toml model --samples 0 -j 5``) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - s21_error_db, CI of 12903af / now
     - nf_error_db, CI of 12903af / now
     - nf_precharge_error_db, CI of 12903af / now
     - model_wake_ns now
   * - tt
     - 0.046 / 0.034
     - 0.090 / 0.016
     - 0.087 / 0.017
     - 27.3
   * - ss_cold
     - 0.058 / 0.027
     - 0.082 / 0.012
     - 0.080 / 0.012
     - 39.5
   * - ss_hot
     - 0.070 / 0.021
     - 0.118 / 0.018
     - 0.114 / 0.019
     - 33.2
   * - ff_cold
     - 0.026 / 0.045
     - 0.071 / 0.012
     - 0.068 / 0.013
     - 20.4
   * - ff_hot
     - 0.037 / 0.040
     - 0.100 / 0.021
     - 0.094 / 0.023
     - 16.6

The same cause costs the circuit itself a little: the partial short's runs read 0.03 dB less S21 and
0.02 dB more NF at ff_hot than the single Rbias (see the next section). Smaller switches would leave
less on bias_mid, but they also set how fast the precharge charges the gate. This was not tried.

``make bursts`` was then run again on the partial short's core with this model (runs/bursts.txt and
runs/sensitivity_lead.csv, 2026-12-24). A 1 us preamble that starts with the enable edge now loses
0.039 dB (ff_hot) to 0.080 dB (ss_cold), against 0.055 to 0.064 dB on the core with the whole short:
the fast corners lose less, since the tone no longer sits 0.8 dB low through the precharge, and the
slow ones more, since the gate now settles through Rbias2 (the model's wake reads 39.5 ns at
ss_cold). A lead of 80 ns still removes the loss at every corner (under 0.0005 dB at 80 ns and above),
and the 64 us preamble loses at most 0.001 dB.

Partial precharge short (D5)
----------------------------

With all of Rbias shorted during the precharge the mirror's 1/gm sat on the RF gate, so the tone read
0.3 to 0.8 dB low for the whole precharge and came back with a step under 1 ns long at the release.
The depth of that step followed the tone's phase, and wake_ns read either 10 to 20 ns or the whole
precharge (finding D5). The clean-clone CI run of 890f347 read wake_time 80.5 ns at tt, 17.1 ns at
ss_cold, 17.2 ns at ss_hot, 8.9 ns at ff_cold and 79.5 ns at ff_hot. A separate precharge current
was ruled out by finding H4, since it leaves a DC step at the release.

What was built:

- Rbias is two rppd pieces in series, both 0.5 um wide: Rbias1 (2.8 um, 1.54 kohm) on the mirror's
  side and Rbias2 (0.6 um, 0.45 kohm) at the gate. With the kit's 260 ohm per square and 70 ohm a
  head at this width, they add up to 1.99 kohm, as the single 3.6 um piece did.
- Mbn and Mbp now short bias to the new node bias_mid, across Rbias1 alone. No DC current flows
  into the gate, so both ends of Rbias2 sit at the same voltage with the switches open or closed,
  and the release moves no DC. During the precharge the gate sees the mirror through 450 ohm.
- In the layout Rbias1 and Rbias2 stand end to end where Rbias stood, between two dummies of their
  joint length. Their inner heads are joined on Metal1 and drop on Metal3 to a new Metal4 track,
  bias_mid, which the switches' source strips rise to. The extraction holds both resistors and the
  switches on bias_mid, with 15.8 fF of wiring between bias and bias_mid.
- The wake bench takes a tone_delay parameter (0 by default), and its envelope is the I/Q mean over
  one whole period followed by a running median over five periods. A disturbance shorter than a
  period reaches at most two periods' worth of the one-period means, so the median drops it, while a
  monotonic settling passes unchanged. The re-wake and reset cases use the same envelope.

Checks on the layout, each run once after the change:

- ``signoff run signoff/babuwb_core.toml --only drc,lvs``: DRC and LVS pass.
- ``make layout-rules``: exit status 0, the ring closed and tied, and the same two open figures as
  before (0.142 and 0.158 ohm, listed in signoff/pending).
- tests/cases/fault_layout_drain_parity.patch applies to a ``git archive`` copy of the branch
  (``patch -p1 --dry-run``), and the layout built in that copy fails LVS as it should.

The envelope's tests (tests/test_wake.py) put a 200 ps notch of the tone, and in a second case a
20 mV baseband pulse of 200 ps, 80 ns after the enable edge on a tone that settles with a 20 ns time
constant, at tone delays of 0, 62.5, 125 and 187.5 ps. Every case gives the wake time of the
settling alone within 0.05 ns. A 2 ns dip to 0.8 of the tone is still read, at every delay. The
previous envelope (a four-period boxcar) read 80.6 to 80.7 ns for the short cases.

Runs of the wake bench on the extracted core, all at 1 thread a run:

* A: ``signoff sim signoff/babuwb.toml wake --corner tt --samples 0 -j 1``, before the new rows were
  written.
* B: ``signoff sim signoff/babuwb.toml wake --corner ss_cold,ff_hot --samples 0 -j 2``. With the
  four-phase row in place this also ran ss_cold at each tone delay; it was stopped after the delays
  of 0 and 62.5 ps, which read 37.36 and 37.39 ns.
* C: ``signoff sim build/scratch/wake_corners.toml wake --corner ss_hot,ff_cold --samples 0 -j 2``,
  on a scratch copy of signoff/babuwb.toml without the four-phase row.

The tone level during the precharge is the envelope's mean from 60 ns after enable to the release,
and the step is the envelope's highest point in the 4 ns from the release on, both against the
settled amplitude.

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_ns, CI of 890f347
     - wake_ns now
     - Tone during the precharge
     - Step at the release, five-period median
     - Tone gain
     - Run
   * - tt
     - 80.5 ns
     - 26.1 ns
     - -0.09 dB
     - +0.02 dB
     - 12.83 dB
     - A
   * - ss_cold
     - 17.1 ns
     - 37.4 ns
     - -0.09 dB
     - +0.00 dB
     - 13.39 dB
     - B
   * - ss_hot
     - 17.2 ns
     - 31.8 ns
     - -0.09 dB
     - +0.01 dB
     - 11.92 dB
     - C
   * - ff_cold
     - 8.9 ns
     - 19.5 ns
     - -0.12 dB
     - +0.04 dB
     - 13.02 dB
     - C
   * - ff_hot
     - 79.5 ns
     - 16.4 ns
     - -0.15 dB
     - +0.03 dB
     - 11.74 dB
     - B

The precharge now costs at most 0.15 dB of tone (at ff_hot) in these runs, and the five-period median
shows no dip at the release at any corner, so wake_ns no longer jumps to the end of the precharge.
Over single tone periods the kick at the release can still lie outside 0.5 dB, by an amount that
follows the tone's phase. Every corner meets the new 40 ns row, but the slow corners wake 10 to 20 ns
later than with the whole short, because the gate now settles
through Rbias2 as well as the mirror. At ss_cold the envelope is still 1.0 dB low 30 ns after enable
and 0.40 dB low at 40 ns, which leaves 2.6 ns of margin. A smaller Rbias2 would wake faster at the
cost of more loading during the precharge. An rppd 0.5 um wide cannot go much below 400 ohm, since
its two heads alone give 140 ohm, so a wider piece would be needed. This was not tried.

Other rows on the same netlists:

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - Now
     - Command
   * - S21 over the band, least
     - 11.06 dB at ff_hot
     - 11.03 dB at ff_hot (12.13 at tt, 11.17 at ss_hot)
     - ``signoff sim signoff/babuwb.toml sparams --corner tt,ss_hot,ff_hot --samples 0 -j 2``
   * - S11 over the band, greatest
     - -8.21 dB at ss_hot
     - -8.75 dB at ss_hot
     - the same run
   * - NF over the band, greatest
     - 3.74 dB at ff_hot
     - 3.76 dB at ff_hot (3.73 at ss_hot)
     - ``signoff sim signoff/babuwb.toml noise --corner ss_hot,ff_hot --samples 0 -j 2``
   * - Supply and reference pin in sleep
     - 3.99 uA at ff_hot
     - 3.985 uA at ff_hot (3.449 supply, 0.536 reference pin)
     - ``signoff sim signoff/babuwb.toml sleep --corner ff_hot --samples 0 -j 1``

The figures before are those of the clean-clone CI run of 890f347. S11 and k came from the same
sparams runs and hold their rows (k_min 1.19 at tt, 1.228 at ss_hot, 1.227 at ff_hot).

The four-phase row at tt ran as ``signoff sim build/scratch/wake_phase.toml wake --corner tt --samples
0 -j 2``, on a scratch copy whose row lists the delays of 62.5, 125 and 187.5 ps, with the plain tt
run as the delay of 0 (the deck's default):

.. list-table::
   :header-rows: 1

   * - Tone delay
     - wake_ns
   * - 0
     - 26.10 ns
   * - 62.5 ps
     - 26.07 ns
   * - 125 ps
     - 26.09 ns
   * - 187.5 ps
     - 26.06 ns

The readings lie within 0.04 ns of each other, against 10.2 to 74.8 ns for three phases before. Only
tt and ss_cold (two phases, run B) were run at more than one phase.

CI cost. Each wake run takes about 8 minutes on one thread (run A took 10 minutes of wall time with
extraction, beside other jobs). The four-phase row adds four runs, about 31 CPU minutes, to the five
corners' 38, so CI runs the wake bench nine times. Its budget was lowered from 15 to 12 minutes a
run, so that two waves of it on 8 cores stay inside CI's 30 minutes. CI itself was not run here.
The clean-clone CI run of 109433f, after the merge, read wake_time 26.1, 37.4, 31.8, 19.5 and 16.4 ns
at tt, ss_cold, ss_hot, ff_cold and ff_hot and 26.06 to 26.10 ns at the four delays, with each wake
run taking 434 to 510 s and the whole CI 1312 s.

High-band setting
-----------------

The band pin selects the drain branch (Ld2 behind Sd's MIM and NMOS) and the second feedback leg (a
PMOS and Rf2 of 2.5 kohm beside Rf). The input has no switch, so one off-core ladder serves 3.1 to
10.6 GHz in both settings, and an output inductor Lo sits between the core's out and the pad. The
off branches stay on d and rf_mid in the low setting, and the low band was tuned with them in place.
The bias headroom's bars at the ss, bcs, 125 C crossing (S21 at least 10.3 dB, NF at most 4.0 dB)
were kept as targets of the low setting throughout.

Most trials ran on a scratch harness outside the repository: the extracted core of a signoff run,
with the band switches as their schematic until they were drawn, the off-core elements of each
trial, the bench's pads and ports, and the kit's corner models in ngspice, 47 points in each band.
Once the core was the drawn one, its high-band figures agreed with the high setting's benches below
to the digits shown. The off-core elements were fitted on a cascade of the
core's two-port (from its in port to rfout) with the lumped inductor model, which agreed with the
harness within about 0.2 dB of S21 and 0.5 dB of S11, and each fit was then run on the harness.

Attempt 1: two inductors at the input
   Lin at the pad and a series Lg, swept with Rf2 of 150 to 400 ohm, Ld2 of 1.2 to 2.6 nH and Lf
   of 1.0 to 2.5 nH, at tt and ss_hot, on the core of revision 427dddc with the switches as drawn
   in the schematic (400 um Sd). The best S11 was -6.5 dB at 10.6 GHz (Lg 0.5 nH, Lf 1.0 nH, Rf2
   250 ohm), with S21 of 6.9 to 8.6 dB over the band at tt, and no case reached 9 dB of S21 with S11
   under -7 dB. The maximum available gain from the core's in port to rfout showed why: with a
   250 ohm leg it was 9.2 to 9.4 dB over 8 to 10.6 GHz at tt, and 11.7 to 11.9 dB with the leg
   open. A strong second leg matches the input by spending the gain, and one shunt inductor at the
   pad cannot cancel about 0.5 pF of input at 10 GHz.

Attempt 2: a third-order ladder and an output inductor
   The pad took a shunt MIM Cm, and the ladder became Ls in series, Lin in shunt and Lg in series
   into the core. Lo peaks the output against the pad's 100 fF, and Rf2 was weakened to 2.5 kohm.
   With Cm 0.29 pF, Ls 0.48 nH, Lin 1.65 nH, Lg 0.33 nH, Lo 0.63 nH and Lf 1.5 nH every row of both
   settings held at the five corners, but at the crossing the low band read S21 9.50 dB and NF
   4.64 dB. Taking the parts out one at a time there, the off high-band branch on d cost 0.9 dB of
   S21 (10.50 to 9.58 dB) and the ladder 0.67 dB of NF. Lin of 1.65 nH has a Q of 7.8 at 3.1 GHz,
   about 250 ohm across the input.

Attempt 3: the ladder fitted for noise as well
   The amplifier's noise parameters at the core's in port were fitted from .noise runs with six
   source impedances at each frequency (at the crossing and 4 GHz: Fmin 2.96 dB, Rn 24.5 ohm, Zopt
   38.6+j34.1 ohm), so that the cascade gave NF with the ladder's own loss at the corner's
   temperature. Fitted for S11, S21 and NF in both settings and at the crossing at once, the ladder
   moved to Cm 0.16 pF, Ls 0.48 nH, Lin 2.6 nH, Lg 0.36 nH and Lo 0.75 nH, and the harness read
   10.40 dB and 3.92 dB at the crossing. Ld of 3.3 and 3.9 nH, Ld2 of 1.8 and 2.4 nH and Lf of
   2.5 nH gave no better fit.

Attempt 4: the drawn block with a 400 um switch
   Drawn, Sd's switch node carried 86 fF of wiring besides the NMOS's own 0.27 pF off ("Msd's
   strips on sw"). With Ld2 of 2.1 nH the off branch then resonates near 6.1 GHz, so at 5 GHz it
   loads d like about 1 pF, and the extraction read s21_band 8.06 dB at ss_hot. Refitted to that
   extraction over Ld of 2.8 to 3.4 nH and Ld2 of 1.5 to 2.1 nH, the best fit read 9.89 dB and
   4.06 dB at the crossing, with the high band's S21 down to 9.08 dB. The off-core elements alone
   could not recover it.

Attempt 5: a 200 um switch
   Halving Sd's fingers and its wiring on the extracted netlist gave 10.46 dB and 3.87 dB at the
   crossing in the cascade, so Msd was drawn as one run of 20 fingers (revision a228d1f). It is
   4.1 ohm on at ss_hot against 2.1 ohm, in series with Ld2's own 5 ohm. The sw node now carries
   56.5 fF of wiring. Refitted to that extraction, the ladder is Cm 0.18 pF, Ls 0.54 nH, Lin 2.67 nH
   and Lg 0.33 nH, with Lo 0.68 nH, Ld 3.6 nH, Ld2 2.1 nH and Lf 1.5 nH. The harness read, at the
   worst corner of each figure:

   .. list-table::
      :header-rows: 1

      * - Setting
        - S21 min
        - S11 max
        - NF max
        - k min
      * - low
        - 10.92 dB (ff_hot)
        - -8.63 dB (ss_hot)
        - 3.76 dB (ff_hot)
        - 1.275 (ss_cold)
      * - low, ss, bcs, 125 C
        - 10.42 dB
        - -10.33 dB
        - 3.90 dB
        - 1.351
      * - high
        - 9.60 dB (ff_hot)
        - -8.31 dB (ss_hot)
        - 4.65 dB (ff_hot)
        - 1.300 (ss_cold)

The high setting's benches on the same core (``signoff sim signoff/babuwb.toml sparams_high`` and
``noise_high`` at the five corners, revision 099cdc6) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 min
     - S11 max
     - NF max
     - k min
     - \|Delta\| max
   * - tt
     - 10.79 dB
     - -9.18 dB
     - 3.58 dB
     - 1.322
     - 0.896
   * - ss_cold
     - 11.32 dB
     - -8.88 dB
     - 2.90 dB
     - 1.300
     - 0.901
   * - ss_hot
     - 9.66 dB
     - -8.31 dB
     - 4.58 dB
     - 1.389
     - 0.898
   * - ff_cold
     - 10.88 dB
     - -8.83 dB
     - 3.00 dB
     - 1.303
     - 0.894
   * - ff_hot
     - 9.60 dB
     - -9.12 dB
     - 4.65 dB
     - 1.376
     - 0.891

With Sd on, Ld2 and the MIM resonate in series near 2 GHz (1.86 to 2.09 GHz at the corners, where
S21 dips to -3.7 to -5.1 dB), not near the 2.9 GHz of the plan's estimate. k stays above 1.54 from
1 to 4 GHz at every corner, and its least over 0.1 to 20 GHz, 1.30, lies in the high band.

The sweep to 40 GHz (``signoff sim signoff/babuwb.toml sparams_wide`` at the five corners, low
setting) reads k at least 1.275, in band, and \|Delta\| at most 0.992, at 40 GHz. \|Delta\| was
0.915 before the ladder. Cm at the pad and Lo at the output leave both ports nearly lossless far
above the band (S11 and S22 within 0.05 dB of 0 dB at 40 GHz), so \|Delta\| rises toward 1 from
below, while k holds.

Sleep in either setting (H5)
   ``signoff sim signoff/babuwb.toml sleep --corner ff_hot --at band=0,1`` on revision 39f8858:
   with band low the supply takes 3.447 uA and the reference pin 0.536 uA, 3.983 uA in all; with
   band high 3.513 and 0.536 uA, 4.049 uA in all, against 5 uA. The band pin itself takes 0.11 nA.
   The first release's core took 3.43 uA of supply in the same bench at ff_hot, so the off block
   adds about 0.02 uA, and the high setting 0.066 uA more, which is the drivers' leakage with
   band_on high and the gate current of Msd's 200 um.

Band change while active
   ``make band-change`` runs benches/band_change.sp at tt on the extracted core with the sequencer:
   band changes at 131 ns, after ready, with a -30 dBm tone in the setting that the change selects,
   and the post (babuwb/modes.py) reads the envelope from the band edge (runs/band_up.txt,
   runs/band_down.txt, revision 39f8858).

   .. list-table::
      :header-rows: 1

      * - Change
        - Tone
        - Before the change
        - Back within 0.5 dB
        - Settled tone gain
      * - 0 to 1
        - 8 GHz
        - -14.80 dB
        - 1.06 ns
        - 11.33 dB
      * - 1 to 0
        - 4 GHz
        - -3.29 dB
        - 1.86 ns
        - 12.37 dB

   No DC node moves with band: Sd's switch node sits at vss and Mfb's drain at d's level in either
   setting, so the tone settles as fast as the drain network rings. The setting is still meant to
   change in sleep.

Crossings with the high setting
   ``make crossings`` now runs the high setting's sparams and noise benches too. Run on revision
   9b8f309, it met every row at the six crossings (runs/crossings.txt). The low setting
   at ss, bcs, 125 C read S21 10.42 dB and NF 3.90 dB against the bias headroom's 10.3 and 4.0 dB.
   The high setting's closest figures are also there: S21 9.13 dB and NF 4.79 dB, against 9 and
   5 dB.

   The wake bench was left out of that record. Its tone-delay variants, which wake_time_phase asks for
   at tt alone, were run at every crossing as well, four more runs of about 8 minutes for each
   crossing, so the make run with the wake bench was stopped after the six plain wake runs had
   finished. That run had the same circuits and GDS. Its post logs (not kept in the repository) read
   as follows, and the tone-delay variants were not run.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Tone gain at 4 GHz
        - Wake time
      * - ss_cold_bcs
        - 12.14 dB
        - 26.4 ns
      * - ff_hot_low
        - 11.12 dB
        - 18.0 ns
      * - ss_hot_bcs
        - 10.80 dB
        - 22.7 ns
      * - ff_cold_wcs
        - 13.33 dB
        - 27.4 ns
      * - tt_cold
        - 12.74 dB
        - 28.6 ns
      * - tt_hot
        - 11.46 dB
        - 22.9 ns

CI time with the high setting
   The first clean-clone ``.ci/run`` with the high setting (revision 6011722) passed but took 1961 s.
   signoff starts benches in the order of the rows, so wake_high (810 s with a 2 ps step limit)
   started last, after the nine wake runs of 640 to 702 s. With wake_high's and the spur's rows moved
   first among the project rows and its step limit at 5 ps (revision 02680aa), the five corner wake
   runs shared the machine with wake_high, the spur and iip3, and ran past the wake bench's 12 minute
   time-out, so that run failed. The wake bench now stops at 250 ns with both windows in its last
   100 ns, as wake_high does, since ready rises near 100 ns and the tone is settled long before 150 ns.
   Its time-out is 15 minutes. The run of revision 233b933 passed in 1226 s, with wake runs of 401
   to 439 s and wake_high at 652 s. Its figures equal those of the 400 ns runs of 6011722 to the
   digits in the README, but for wake_time at ss_cold (37.29 against 37.30 ns) and ss_hot (31.99
   against 32.00 ns), active_power at tt (17.8252 against 17.8246 mW), and tone_gain_high,
   which reads 11.33 dB at 5 ps against 11.37 dB at 2 ps.
