* babuwb model block: noise of the extracted cascode at its bias, seen through two fixtures
.include @HEADER@
.include @CASCODE@
.include @ROOT@/benches/model/elements.inc
.options sparse
.param vg=0.65 vd=1.07 vcas=1.01 rgate=50 rdrain=50

Vgate gate_bias 0 {vg}
Lgate gate_bias g 1
Vgate_ac gate_drive 0 dc 0 ac 1
Rgate gate_drive gate_port {rgate} noisy=0
Cgate gate_port g 1
Vdrain drain_bias 0 {vd}
Ldrain drain_bias d 1
Rdrain drain_port 0 {rdrain} noisy=0
Cdrain drain_port d 1
Vcas cascode_bias 0 {vcas}
Lcas cascode_bias vcas 1
Xreplica vcas 0 element_replica
Xcbyp vcas 0 element_cbyp
Xcascode g d vcas 0 cascode

* The fixture's resistors are noiseless, so each output holds the cascode's noise alone
.control
set num_threads=1
set appendwrite
@CONTROL@
.endc
.end
