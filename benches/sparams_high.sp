* babuwb S-parameters in the high setting, 6.0 to 10.6 GHz
.include ../circuits/babuwb_rf.sp
.include ports.inc

Vdd vdd 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Vsleep_n sleep_n 0 {vdd}
Vprecharge precharge 0 0
Xref iref ref_diode ref_out reference_mirror

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge vdd babuwb_rf

.control
set num_threads=1

* wrs2p reads its reference impedance from a vector that sp does not make
sp dec 100 0.1g 20g
let Rbase = 50
wrs2p wide.s2p
sp lin 96 6g 10.6g
let Rbase = 50
wrs2p band.s2p
.endc
.end
