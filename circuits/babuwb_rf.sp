* Core with its off-core inductors
.include babuwb_core.sp
.include inductor.sp

.subckt babuwb_rf rfin rfout vdd vss iref sleep_n precharge
Xcore rfin g d fb rfout vdd vss iref sleep_n precharge babuwb_core
XLin rfin vss inductor l=2.2n  ; resonates about 0.65 pF of input near 4.2 GHz
XLd vdd d inductor l=3.6n  ; peaks the gain near 4.5 GHz on the extraction, lifting the bottom of the band
XLf fb g inductor l=2.5n  ; props up S21 toward 5 GHz
.ends babuwb_rf
