* babuwb model block: S-parameters of the whole circuit, the model's reference
.include @HEADER@
.include @NETLIST@
.include @AMPLIFIER@
.include @ROOT@/benches/ports.inc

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
sp lin @POINTS@ @START@ @STOP@
write amplifier.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
