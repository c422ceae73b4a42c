* babuwb S-parameters, bias and mirror accuracy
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
Xdut rfin rfout vdd 0 iref sleep_n precharge 0 babuwb_rf

.control
set num_threads=1
op
* core current from the drop across Ld's series loss (Ld of circuits/babuwb_rf.sp, Q of 10 at 4 GHz)
let ld_series = 2*pi*4e9*3.6e-9/10
let i_core_ma = 1e3*(v(vdd) - v(xdut.d))/ld_series
let iref_ma = -1e3*i(Vref_out)
let i_core_error_pct = 100*(i_core_ma/(14*iref_ma) - 1)
* M1's drain voltage, on the extracted net; its devices are renumbered there, so vdsat cannot be probed
let vds_m1_mv = 1e3*v(xdut.xcore.xamp_x)
print i_core_ma iref_ma i_core_error_pct vds_m1_mv

* wrs2p reads its reference impedance from a vector that sp does not make
sp dec 100 0.1g 20g
let Rbase = 50
wrs2p wide.s2p
sp lin 96 3.1g 5g
let Rbase = 50
wrs2p band.s2p
.endc
.end
