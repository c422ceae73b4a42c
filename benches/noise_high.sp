* babuwb noise figure from .noise in the high setting
.include ../circuits/babuwb_rf.sp
.include ports.inc
.options sparse

Vdd vdd 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Vsleep_n sleep_n 0 {vdd}
Vprecharge precharge 0 0
Xref iref ref_diode ref_out reference_mirror

* Port resistors are noiseless so that the output noise is the amplifier's own
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Rload rfout 0 50 noisy=0
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge vdd babuwb_rf

.control
set num_threads=1
noise v(rfout) Vsource lin 96 6g 10.6g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
