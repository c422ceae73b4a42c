* babuwb model block: bias envelope of the core from the enable edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/inductor.sp
.include @ROOT@/benches/ports.inc
.include @ROOT@/benches/model/elements.inc
.param tenable=@ENABLE@ trelease=@RELEASE@ tedge=100p

Vdd vdd 0 {vdd}
Vload load_supply 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Xref iref ref_diode ref_out reference_mirror

* SEQUENCER OUTPUTS
* The sequencer's timing is given as edges (sleep_n with enable, precharge until the release),
* driven through the kit buffers that the macro uses
Vsleep_logic sleep_logic 0 pwl(0 0 {tenable} 0 {tenable + tedge} {vdd})
Vprecharge_logic precharge_logic 0 pwl(0 0 {tenable} 0 {tenable + tedge} {vdd} {trelease} {vdd} {trelease + tedge} 0)
Xbuf_sleep sleep_n sleep_logic vdd 0 sg13g2_buf_4
Xbuf_precharge precharge precharge_logic vdd 0 sg13g2_buf_4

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

.control
set num_threads=1
save v(g) v(d) i(Vload) i(Vdd) i(Vref_out)
tran 50p @STOP@ 0 200p
write wake_envelope.raw v(g) v(d) i(Vload) i(Vdd) i(Vref_out)
.endc
.end
