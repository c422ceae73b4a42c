* babuwb model block: operating point of the core against the reference current
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/inductor.sp
.include @ROOT@/benches/ports.inc
.include @ROOT@/benches/model/elements.inc
.param iset=1m precharge_on=0

* Ld has a supply of its own, so the core current is read there
Vdd vdd 0 {vdd}
Vload load_supply 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Vsleep_n sleep_n 0 {vdd}
Vprecharge precharge 0 {precharge_on*vdd}
Xref iref ref_diode ref_out reference_mirror iset={iset}

Rsource rfin 0 50
Rload rfout 0 50
Xpad_in rfin pad_port
Xpad_out rfout pad_port
Xcore in g d fb out vdd 0 iref sleep_n precharge 0 d_hi babuwb_core

* OFF-CORE ELEMENTS, LOW BAND
Xcm rfin 0 element_cm
Xls rfin mid element_ls
Xlin mid 0 element_lin
Xlg mid in element_lg
Xld load_supply d element_ld
Xld2 d d_hi element_ld2
Xlf fb g element_lf
Xlo out rfout element_lo

* AC probe of the gate, idle at DC
Iprobe 0 g dc 0 ac 1

.control
set num_threads=1
set appendwrite
foreach current @CURRENTS@
  alterparam iset = $current
  reset
  op
  let iset_a = $current
  write bias.raw iset_a v(g) v(d) v(xcore.vcas) i(Vload) i(Vdd) i(Vref_out)
end

* Gate impedance and noise at the nominal current, active and then with Rbias1 shorted
alterparam iset = @NOMINAL@
reset
ac lin @POINTS@ @START@ @STOP@
write bias_gate.raw v(g)
noise v(g) Iprobe lin @POINTS@ @START@ @STOP@
setplot previous
write bias_gate_noise.raw frequency onoise_spectrum
alterparam precharge_on = 1
reset
ac lin @POINTS@ @START@ @STOP@
write bias_gate.raw v(g)
noise v(g) Iprobe lin @POINTS@ @START@ @STOP@
setplot previous
write bias_gate_noise.raw frequency onoise_spectrum
.endc
.end
