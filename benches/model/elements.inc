* Passives of the babuwb model, each at the corner's kit models
* The model keeps its own values here, apart from the netlists of circuits/, so that
* a value changed in a netlist shows up as a difference between model and circuit.

* FEEDBACK
.subckt element_rf a b
X a b 0 rppd w=4u l=5.5u b=0
.ends element_rf

.subckt element_cf a b
X a b cap_cmim w=36.5u l=36.5u
.ends element_cf

.subckt element_rp a b
X a b 0 rppd w=4u l=0.5u b=0
.ends element_rp

* BIAS AND OUTPUT SHUNT
* Rbias in its two drawn pieces, a at the gate. Cmid stands for what hangs on the node between them,
* bias_mid: 31.6 fF of wiring to nets that are AC ground, read from the extraction at tt, and about
* 24 fF of the five precharge switches' drains and overlaps, a hand estimate from their drawn areas.
* At 4 GHz it shunts much of Rbias1, which a single 2 kohm piece leaves out.
.subckt element_rbias a b
X2 a mid 0 rppd w=0.5u l=0.6u b=0
X1 mid b 0 rppd w=0.5u l=2.8u b=0
Cmid mid b 56f
.ends element_rbias

.subckt element_rsh a b
X a b 0 rppd w=0.5u l=3.6u b=0
.ends element_rsh

* DC BLOCKS
.subckt element_cin a b
X a b cap_cmim w=57.7u l=57.7u
.ends element_cin

.subckt element_cout a b
X a b cap_cmim w=57.7u l=57.7u
.ends element_cout

* INDUCTORS
.subckt element_lin a b
X a b inductor l=2.2n
.ends element_lin

.subckt element_ld a b
X a b inductor l=3.6n
.ends element_ld

.subckt element_lf a b
X a b inductor l=2.5n
.ends element_lf

* CASCODE GATE
* The replica's diode and resistor load vcas; its PMOS source is left out as an open.
.subckt element_replica a b
Xdiode a a rep b sg13_lv_nmos w=4.8u l=0.13u ng=1
Xresistor rep b b rhigh w=1u l=3.4u b=0
.ends element_replica

.subckt element_cbyp a b
X a b cap_cmim w=36.5u l=36.5u
.ends element_cbyp
