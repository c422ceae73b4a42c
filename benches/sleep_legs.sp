* babuwb powered-down current split by leg, on the schematic
.include ../circuits/babuwb_rf.sp
.include ports.inc
.include ../build/seq/wake_seq_routed.sp
.param tclk = '1/62.4e6'

* The routed sequencer and its buffers, on the macro's pin vdd_seq, take a supply source of their own
* here, to be read apart
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Xref iref ref_diode ref_out reference_mirror

* CLOCK AND RESET
Vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst rst_source rst_n 50
Venable enable_source 0 0
Renable enable_source enable 50

Xseq clk rst_n enable sleep_n_logic precharge_logic ready_logic vdd_logic 0 wake_seq_routed
Xbuf_sleep sleep_n sleep_n_logic vdd_logic 0 sg13g2_buf_4
Xbuf_precharge precharge precharge_logic vdd_logic 0 sg13g2_buf_4
Xbuf_ready ready ready_logic vdd_logic 0 sg13g2_buf_4
Cready ready 0 20f

Rsource rfin 0 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge 0 babuwb_rf

.control
set num_threads=1
save i(Vdd) i(Vdd_logic) i(Vref_out) @n.xdut.xcore.xswitches.xmdp.nsg13_lv_pmos[ids]
tran 100p 460n
* 24 whole clock cycles, starting 4 cycles after the first clock edge
meas tran idd_avg avg i(Vdd) from=66.103n to=450.718n
meas tran ilogic_avg avg i(Vdd_logic) from=66.103n to=450.718n
meas tran iref_avg avg i(Vref_out) from=66.103n to=450.718n
meas tran ireplica_avg avg @n.xdut.xcore.xswitches.xmdp.nsg13_lv_pmos[ids] from=66.103n to=450.718n
let reference_switch_ua = -1e6*iref_avg
let logic_ua = -1e6*ilogic_avg
* ids of a PMOS is signed by the model, so its size is taken
let replica_leg_ua = 1e6*abs(ireplica_avg)
let core_other_ua = -1e6*idd_avg - replica_leg_ua
let total_ua = reference_switch_ua + logic_ua + replica_leg_ua + core_other_ua
print reference_switch_ua logic_ua replica_leg_ua core_other_ua total_ua
.endc
.end
