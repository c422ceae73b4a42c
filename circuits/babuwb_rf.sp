* Core with its off-core inductors
.include babuwb_core.sp
.include inductor.sp

.subckt babuwb_rf rfin rfout vdd vss iref sleep_n precharge band
Xcore in g d fb out vdd vss iref sleep_n precharge band d_hi babuwb_core

* INPUT LADDER
* One fixed match serves both settings, 3.1 to 10.6 GHz. Two inductors alone leave S11 near -6.4 dB
* at 10.6 GHz, so the pad gets a shunt MIM and the ladder a third inductor. Lin stays large because
* its loss sets most of the low band's NF at the hot corners.
XCm rfin vss cap_cmim w=11.1u l=11.1u  ; 0.18 pF
XLs rfin mid inductor l=0.54n
XLin mid vss inductor l=2.67n
XLg mid in inductor l=0.33n

* LOADS AND FEEDBACK
XLd vdd d inductor l=3.6n  ; tunes the low band's drain with the off high-band branch on it
XLd2 d d_hi inductor l=2.1n  ; with Ld, through Sd's MIM, tunes the drain for 6.0 to 10.6 GHz
XLf fb g inductor l=1.5n
XLo out rfout inductor l=0.68n  ; peaks the output against the pad's capacitance in the high band
.ends babuwb_rf
