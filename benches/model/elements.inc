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

* INPUT LADDER
.subckt element_cm a b
X a b cap_cmim w=11.1u l=11.1u
.ends element_cm

.subckt element_ls a b
X a b inductor l=0.54n
.ends element_ls

.subckt element_lin a b
X a b inductor l=2.67n
.ends element_lin

.subckt element_lg a b
X a b inductor l=0.33n
.ends element_lg

* LOADS AND FEEDBACK
.subckt element_ld a b
X a b inductor l=3.6n
.ends element_ld

.subckt element_ld2 a b
X a b inductor l=2.1n
.ends element_ld2

.subckt element_lf a b
X a b inductor l=1.5n
.ends element_lf

.subckt element_lo a b
X a b inductor l=0.68n
.ends element_lo

* BAND SWITCHES, LOW BAND
* The band pin is tied to vss, so both switches are off and the drivers hold their gates. The
* drivers stay in, because the 200 um switch's gate is held through a 0.5 um device alone and so
* is not AC ground at 4 GHz.
.subckt element_band d d_hi rf_mid vdd vss
XMdn1 band_n vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp1 band_n vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdn2 band_on band_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdp2 band_on band_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCsd d_hi sw cap_cmim w=44.7u l=44.7u
XMsd sw band_on vss vss sg13_lv_nmos w=200u l=0.13u ng=20
XRhold sw vss vss rppd w=0.5u l=19.4u b=0
XMfb d band_n rf2 vdd sg13_lv_pmos w=10u l=0.13u ng=2
XRf2 rf2 rf_mid vss rppd w=1u l=9.45u b=0
.ends element_band

* CASCODE GATE
* The replica's diode and resistor load vcas; its PMOS source is left out as an open.
.subckt element_replica a b
Xdiode a a rep b sg13_lv_nmos w=4.8u l=0.13u ng=1
Xresistor rep b b rhigh w=1u l=3.4u b=0
.ends element_replica

.subckt element_cbyp a b
X a b cap_cmim w=36.5u l=36.5u
.ends element_cbyp
