* babuwb model block: noise figure of the whole circuit, active and in precharge, the model's reference
.include @HEADER@
.include @NETLIST@
.include @AMPLIFIER@
.include @ROOT@/benches/ports.inc
.options sparse
.param precharge_on=0

Vdd vdd 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Vsleep_n sleep_n 0 {vdd}
Vprecharge precharge 0 {precharge_on*vdd}
Xref iref ref_diode ref_out reference_mirror

* Port resistors are noiseless, as in the noise bench, so that the output noise is the amplifier's own
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Rload rfout 0 50 noisy=0
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge 0 babuwb_rf

* Active, then in precharge with Rbias1 shorted
.control
set num_threads=1
set appendwrite
noise v(rfout) Vsource lin @POINTS@ @START@ @STOP@
setplot previous
write amplifier_noise.raw frequency inoise_spectrum
alterparam precharge_on = 1
reset
noise v(rfout) Vsource lin @POINTS@ @START@ @STOP@
setplot previous
write amplifier_noise.raw frequency inoise_spectrum
.endc
.end
