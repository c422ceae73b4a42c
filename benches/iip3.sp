* babuwb two-tone IIP3 at 4 GHz
.include ../circuits/babuwb_rf.sp
.include ports.inc
.param pin_dbm = -25
.param emf = '2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))'

Vdd vdd 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Vsleep_n sleep_n 0 {vdd}
Vprecharge precharge 0 0
Xref iref ref_diode ref_out reference_mirror

* TWO TONES
* Each tone has its own available power into the 50 ohm source resistor.
Vtone1 source mid sin(0 {emf} 3.95g)
Vtone2 mid 0 sin(0 {emf} 4.05g)
Rsource source rfin 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge 0 babuwb_rf

.control
set num_threads=1
save v(rfout)
tran 2p 80n 0 10p
write iip3.raw v(rfout)
.endc
.end
