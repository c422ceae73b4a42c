* babuwb model block: two-port of the extracted cascode at its bias points
.include @HEADER@
.include @CASCODE@
.include @ROOT@/benches/model/elements.inc
.param vg=0.65 vd=1.07 vcas=1.01

* BIAS TEES
* The gate and drain are fed through 1 H and driven through 1 F, which are open and short
* at the model's frequencies, so the two-port is the cascode's alone.
Vgate gate_bias 0 {vg}
Lgate gate_bias g 1
Vgate_ac gate_drive 0 dc 0 ac 1
Rgate gate_drive gate_port 50
Cgate gate_port g 1
Vdrain drain_bias 0 {vd}
Ldrain drain_bias d 1
Vdrain_ac drain_drive 0 dc 0 ac 0
Rdrain drain_drive drain_port 50
Cdrain drain_port d 1
Vcas cascode_bias 0 {vcas}
Lcas cascode_bias vcas 1
Xreplica vcas 0 element_replica
Xcbyp vcas 0 element_cbyp
Xcascode g d vcas 0 cascode

* Both drives at each point give the admittance as I = Y V from the port voltages and currents
.control
set num_threads=1
set appendwrite
@CONTROL@
.endc
.end
