babuwb datasheet
================

babuwb is a wideband low-noise amplifier for the 3.1 to 5.0 GHz band of a UWB ranging receiver, on
IHP SG13G2, with a second setting for 6.0 to 10.6 GHz (UWB channels 5 to 14). It is a cascode with shunt-series feedback (Rf, Cf and Lf from output to input) and an
inductive load, and it is duty-cycled. In sleep it draws a few microamps. On the rise of enable the
bias starts at once, a short precharge charges the input gate, and the amplifier reaches its full
gain well within 200 ns. The macro holds the drawn core (amplifier, bias mirror, cascode gate bias
and switches) and the wake sequencer. The input ladder (Cm, Ls, Lin and Lg), Ld, Ld2, Lf and Lo are
placed outside the core.

.. image:: figures/layout.png
   :alt: layout of babuwb_core

The core measures about 206 by 147 um.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 0 V DC, 50 ohm. The input ladder outside the core returns it to vss through Lin.
   * - rfout
     - output
     - RF output, 0 V DC, into a grounded 50 ohm load
   * - vdd
     - supply
     - 1.14 to 1.26 V, the amplifier's core and Ld
   * - vdd_seq
     - supply
     - 1.14 to 1.26 V, the sequencer and its switch buffers, bonded apart from vdd so that no
       current of the logic flows in the amplifier's bond wire
   * - vss
     - supply
     - ground, shared by the amplifier and the sequencer
   * - iref
     - input
     - reference current sink, 1 mA, from the chip's bias generator
   * - clk
     - input
     - 62.4 MHz clock, free-running, also in sleep
   * - rst_n
     - input
     - active-low reset, asynchronous assertion, synchronous release
   * - enable
     - input
     - wake request, asynchronous to clk
   * - ready
     - output
     - high once the precharge is released
   * - band
     - input
     - static setting, 0 for 3.1 to 5.0 GHz and 1 (vdd) for 6.0 to 10.6 GHz, driven straight to
       the core and meant to change in sleep

The core reaches the off-core elements at its ports in (Lg from the ladder), d (Ld to vdd), d_hi (Ld2
from d), fb and g (Lf), and out (Lo to rfout).

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Between
   * - Cm
     - 0.18 pF, MIM
     - rfin and vss
   * - Ls
     - 0.54 nH
     - rfin and the ladder's middle node
   * - Lin
     - 2.67 nH
     - the middle node and vss
   * - Lg
     - 0.33 nH
     - the middle node and in
   * - Ld
     - 3.6 nH
     - vdd and d
   * - Ld2
     - 2.1 nH
     - d and d_hi
   * - Lf
     - 1.5 nH
     - fb and g
   * - Lo
     - 0.68 nH
     - out and rfout

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered
     - State
   * - Sleep
     - enable or rst_n low, at once
     - both gates grounded, the reference switch and the cascode replica's supply open, every flop of
       the sequencer cleared and its clock gated off
   * - Precharge
     - rise of enable (with rst_n high), at once
     - bias on, Rbias1 shorted so that the 1 mA reference charges the input gate through the 450 ohm
       of Rbias2, ready low
   * - Active
     - the fifth gated clock edge after enable, between 4 and 5 clock periods (64 to 80 ns) after it
     - Rbias in place, ready high, the clock gate closed at the edge that raised ready, so no flop or
       gated clock buffer toggles while the amplifier receives; only the clock gate's own clock pin
       does

Every fall of enable long enough for the flops to reset clears the sequencer, so each rise of enable
after it runs a full precharge. A drop too short for the flops to reset can be filtered, and the
macro then stays active with ready high.
During the precharge the tone sits slightly under its settled value, since the mirror reaches the
gate only through Rbias2, and the release puts a kick shorter than a tone period on the output at
the rise of ready. The wake time is the last instant at which the output tone lies outside 0.5 dB
of its settled amplitude, read from an I/Q envelope over one tone period followed by a running
median over five periods, which leaves out that kick, with enable raised just after a rising clock
edge, the longest case. Read over single tone periods, the kick can take the tone outside 0.5 dB at
the release at every corner, by an amount that follows the tone's phase there, so by that reading
the wake time is the precharge length (64 to 80 ns).

.. list-table::
   :header-rows: 1

   * - Timing, from the rise of enable
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Tone within 0.5 dB, five-period median (wake time)
     - 26.2 ns
     - 37.3 ns
     - 32.0 ns
     - 19.6 ns
     - 17.0 ns

The precharge ends and ready rises at the fifth gated clock edge after enable (the Active row above),
80 ns after it in the benches, so the tone is within 0.5 dB well before ready at every corner,
apart from the kick at the release.
At tt the wake time reads 26.15 to 26.19 ns with the tone delayed by 0, 62.5, 125 and 187.5 ps.
A 5 ns drop of enable after ready and a 20 ns pulse of rst_n both run a full precharge again, with
the tone back within 0.5 dB after 21.0 and 26.8 ns at tt (runs/rewake.txt, runs/reset_case.txt,
run before the high setting's network and not rerun).

Clock spur
~~~~~~~~~~

The sequencer and its switch buffers take their supply from vdd_seq, bonded apart from vdd, and the
clock gate stays closed while ready is high. With each supply pin behind 1 nH and 0.5 ohm of bond
wire and the routed sequencer simulated from the kit cells' layouts, the clock's 64th harmonic
(3993.6 MHz) at the output reads -135.90 dBm in ready at tt referred to the input by S21 at that
frequency, against a project limit of -100 dBm, 13 dB under the thermal noise of a
500 MHz channel. The bench's vss is ideal, so the figure leaves out a shared ground bond and the
substrate. With the clock gate open in ready and one shared vdd the same bench read -82.64 dBm, and
with the gate closed and one shared vdd -98.09 dBm (doc/design_notes.rst, "Clock spur in reception
(D4)").

Characteristics
---------------

The figures are from the clean-clone CI run of revision 233b933 on 2026-12-25 (``.ci/run``, its tables
build/signoff/babuwb/spec/values.csv and build/signoff/babuwb_core/spec/values.csv), at the corners
below. Transistor figures are from the extracted core, simulated finger by finger with the kit's RF
model, with the off-core inductors as lumped models of Q 10 at 4 GHz, the kit's MIM for Cm, and 100 fF
of pad capacitance at each port. The table below is the low setting (band low).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 1.14 V
     - 125 C
     - wcs
   * - ff_cold
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - ff_hot
     - ff
     - 1.26 V
     - 125 C
     - bcs

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Bench of the run
   * - S21 over 3.1 to 5.0 GHz
     - at least 9 dB
     - 10.92 dB
     - ff_hot
     - extraction
     - sparams
   * - S11 over 3.1 to 5.0 GHz
     - at most -7 dB
     - -8.63 dB
     - ss_hot
     - extraction
     - sparams
   * - NF over 3.1 to 5.0 GHz, .noise
     - at most 5 dB
     - 3.76 dB
     - ff_hot
     - extraction
     - noise
   * - Rollet k, 0.1 to 20 GHz
     - above 1
     - 1.274
     - ss_cold
     - extraction
     - sparams
   * - \|Delta\|, 0.1 to 20 GHz
     - below 1
     - 0.901
     - ss_cold
     - extraction
     - sparams
   * - Tone gain at 4 GHz, whole circuit with the sequencer, tt
     - at least 9 dB
     - 12.37 dB
     - tt
     - extraction
     - wake
   * - Tone gain at 4 GHz, every corner
     - at least 9 dB
     - 11.29 dB
     - ff_hot
     - extraction
     - wake
   * - Wake time
     - at most 200 ns
     - 37.3 ns
     - ss_cold
     - extraction
     - wake
   * - Sleep current
     - at most 5 uA
     - 3.45 uA
     - ff_hot
     - extraction, routed sequencer, kit cells from their layouts
     - sleep
   * - Active power, supply and reference
     - at most 24 mW
     - 17.83 mW
     - tt
     - extraction
     - wake
   * - S21, 20 mismatch samples
     - at least 9 dB
     - 11.88 dB
     - tt
     - extraction
     - sparams
   * - Mirror current, sigma over mean, 20 samples
     - at most 0.033
     - 0.0222
     - tt
     - extraction
     - sparams
   * - Model S21 at 4 GHz against the whole circuit
     - at most 0.5 dB
     - 0.090 dB
     - ss_hot
     - model against the extraction
     - model
   * - Sequencer testbench failures
     - 0
     - 0
     - RTL
     - Verilator testbench of the RTL
     - sequencer
   * - Sequencer outputs unknown in and after reset
     - 0
     - 0
     - RTL and netlist
     - Icarus, RTL and kit-cell netlist
     - sequencer_reset
   * - Setup slack, slow / fast
     - at least 0 ns
     - 15.03 / 15.61 ns
     - slow / fast Liberty
     - routed sequencer, 5 % derate
     - flow
   * - Hold slack, slow / fast
     - at least 0 ns
     - 0.284 / 0.120 ns
     - slow / fast Liberty
     - routed sequencer, 5 % derate
     - flow
   * - Violations after detailed routing
     - 0
     - 0
     - routed
     - routed sequencer
     - flow
   * - S21 of babuwb_core's own configuration
     - at least 9 dB
     - 10.92 dB
     - ff_hot
     - extraction
     - babuwb_core sparams
   * - Flatness (stretch)
     - at most 1 dB
     - 0.38 dB
     - tt
     - extraction
     - sparams
   * - Core current against 14 times the reference (project row)
     - within 1.5 %
     - +0.83 %
     - ff_hot
     - extraction
     - sparams
   * - Rollet k, 0.1 to 40 GHz (project row)
     - above 1
     - 1.275
     - ss_cold
     - extraction
     - sparams_wide
   * - \|Delta\|, 0.1 to 40 GHz (project row)
     - below 1
     - 0.992
     - ss_cold
     - extraction
     - sparams_wide
   * - Sleep current of the supply and the reference pin together, band low and high (project row)
     - at most 5 uA
     - 4.05 uA
     - ff_hot, band high
     - extraction, routed sequencer, kit cells from their layouts
     - sleep
   * - Wake time, partial precharge short (project row)
     - at most 40 ns
     - 37.3 ns
     - ss_cold
     - extraction
     - wake
   * - Wake time at tone delays of 0, 62.5, 125 and 187.5 ps (project row)
     - at most 40 ns
     - 26.19 ns
     - tt, delay 62.5 ps
     - extraction
     - wake
   * - Clock spur at 3993.6 MHz in ready, referred to the input (project row)
     - at most -100 dBm
     - -135.90 dBm
     - tt
     - extraction, routed sequencer on vdd_seq, each supply pin behind 1 nH and 0.5 ohm
     - spur
   * - Model NF against the noise bench, active (project row)
     - within 0.3 dB
     - 0.008 dB
     - ss_hot
     - model against the extraction
     - model
   * - Model NF against the noise bench, in precharge (project row)
     - within 0.3 dB
     - 0.006 dB
     - ss_hot
     - model against the extraction
     - model

IIP3 (stretch, at least -10 dBm) is a make target (``make iip3``, runs/iip3.txt), last run before
the high setting's network and not rerun.

High setting
------------

With band high, Sd closes and puts Ld2 (2.1 nH) through its 3 pF MIM in parallel with Ld, and Mfb
adds Rf2 (2.5 kohm) beside Rf. The input ladder and Lo are the same in both settings. Its rows are
the project's own, carried from the specification's numbers to 6.0 to 10.6 GHz, and come from the
same CI run.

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

The limits are at least 9 dB of S21, at most -7 dB of S11 and 5 dB of NF over 6.0 to 10.6 GHz, and k
above 1 with \|Delta\| below 1 over 0.1 to 20 GHz. With Sd on, Ld2 and the MIM resonate in series
at 1.86 to 2.09 GHz, where k stays above 1.5. At tt the 8 GHz tone gain with the sequencer is
11.33 dB (at least 9 dB) and the active power 17.82 mW (at most 24 mW). In sleep at ff_hot
the supply and the reference pin take 4.05 uA with band high, against 3.98 uA with band low.

band is meant to change in sleep. A change while active brings the tone within 0.5 dB of its settled
level 1.06 ns after a change to the high setting and 1.86 ns after a change back, at tt
(runs/band_up.txt, runs/band_down.txt).

Curves
------

Each figure is drawn by babuwb/datasheet.py (``make datasheet-figures``) from the signoff run named
in its footer. The sensitivity loss comes from the model's table runs/sensitivity_lead.csv, written by
``make bursts``.

.. image:: figures/s21.png
   :alt: S21 against frequency at the five corners

.. image:: figures/s11.png
   :alt: S11 against frequency at the five corners

.. image:: figures/noise_figure.png
   :alt: NF against frequency at the five corners

.. image:: figures/stability.png
   :alt: Rollet k and |Delta| from 0.1 to 20 GHz

.. image:: figures/s21_high.png
   :alt: S21 in the high setting at the five corners

.. image:: figures/s11_high.png
   :alt: S11 in the high setting at the five corners

.. image:: figures/noise_figure_high.png
   :alt: NF in the high setting at the five corners

.. image:: figures/stability_high.png
   :alt: Rollet k and |Delta| in the high setting from 0.1 to 20 GHz

.. image:: figures/wake.png
   :alt: output tone envelope after the enable edge

.. image:: figures/sensitivity_loss.png
   :alt: sensitivity loss of a 1 us preamble against the enable lead

Duty cycling
------------

The Python model (babuwb/model.py) composes the amplifier from block runs of the extracted core at
each corner and agrees with the whole circuit's S21 at 4 GHz within 0.090 dB and with its NF over
the band within 0.008 dB, active and in precharge, in the CI run above. For a burst schedule it gives the loss of
sensitivity against an amplifier that is always on, with a receiver of 10 dB NF after the LNA and the
amplifier's gain and NF at each instant of the wake, and the supply energy. From runs/bursts.txt
(``make bursts`` on the circuits and model of revision 109433f, 2026-12-24, before the high
setting's network, not rerun since):

.. list-table::
   :header-rows: 1

   * - Schedule
     - Period
     - On time
     - Preamble
     - Lead
     - Loss, worst corner
     - Average power at tt, and worst
   * - long preamble, no lead
     - 1000 us
     - 80 us
     - 64 us
     - 0 ns
     - 0.001 dB (tt, ss_cold, ss_hot)
     - 1.42 mW, 1.56 mW (ff_hot)
   * - long preamble, 1 us lead
     - 1000 us
     - 80 us
     - 64 us
     - 1000 ns
     - 0.000 dB
     - 1.42 mW, 1.56 mW (ff_hot)
   * - short preamble, no lead
     - 100 us
     - 10 us
     - 1 us
     - 0 ns
     - 0.080 dB (ss_cold)
     - 1.78 mW, 1.95 mW (ff_hot)
   * - short preamble, 100 ns lead
     - 100 us
     - 10 us
     - 1 us
     - 100 ns
     - 0.000 dB
     - 1.78 mW, 1.95 mW (ff_hot)
   * - short preamble, 250 ns lead
     - 100 us
     - 10 us
     - 1 us
     - 250 ns
     - 0.000 dB
     - 1.78 mW, 1.95 mW (ff_hot)

A 1 us preamble that starts with the enable edge loses 0.039 dB (ff_hot) to 0.080 dB (ss_cold), with
the NF rise while the bias wakes and in precharge counted (finding D7). An enable lead of 80 ns or
more removes the loss at every corner (runs/sensitivity_lead.csv). In the CI run of 109433f the
model's wake read 0.2 to 2.1 ns later than the wake bench (27.3 against 26.1 ns at tt, 39.5 against
37.4 ns at ss_cold). In sleep
the energy counts the analog core alone. The sequencer adds its clocked current, which the sleep
current above includes.

Notes
-----

- NF is from .noise of the extracted core with noiseless port resistors and the source's noise at
  290 K. ngspice's devices are silent in a transient, so no noise figure is given for the waking
  amplifier.
- The inductors are lumped models of the project (Q of 10 at 4 GHz and 15 fF/nH of substrate
  capacitance), not drawn spirals. Their layout and their coupling to the core are not covered.
- The sleep current is the macro's with the clock running, the routed sequencer as kit cells at the
  transistor level, each cell simulated from its extracted layout.
