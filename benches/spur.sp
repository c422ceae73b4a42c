* babuwb clock spur at 3993.6 MHz, routed sequencer at transistor level on bond-wire supplies
.include ../circuits/babuwb_rf.sp
.include ports.inc
.include ../build/seq/wake_seq_routed.sp
.param tclk = '1/62.4e6'

* SUPPLY
* One board supply feeds both supply pins, each through its own bond wire: vdd to the amplifier's
* core and Ld, vdd_seq to the routed sequencer and its three buffers. The reference source stays
* off the macro, and vss is ideal.
Vsupply supply 0 {vdd}
Rbond supply bond 0.5
Lbond bond vdd 1n
Rbond_seq supply bond_seq 0.5
Lbond_seq bond_seq vdd_seq 1n
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Xref iref ref_diode ref_out reference_mirror

* CLOCK, RESET AND ENABLE
* Both operating points take the dc values, awake. A pulse of rst_n from 1 to 10 ns then clears
* the flops.
Vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_source clk 50
Vrst rst_source 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.1n 0 10n 0 10.1n {vdd})
Rrst rst_source rst_n 50
Venable enable_source 0 dc {vdd}
Renable enable_source enable 50

Xseq clk rst_n enable sleep_n_logic precharge_seq ready_logic vdd_seq 0 wake_seq_routed
Xbuf_sleep sleep_n sleep_n_logic vdd_seq 0 sg13g2_buf_4
Xbuf_precharge precharge precharge_logic vdd_seq 0 sg13g2_buf_4
Xbuf_ready ready ready_logic vdd_seq 0 sg13g2_buf_4
Cready ready 0 20f

* READY STATE FOR THE SMALL-SIGNAL RUN
* The flops have no defined state at a dc operating point, so vsmall = 1 opens the precharge
* line and grounds the buffer's input. At 0 V, in the transient, the line is closed.
Vsmall small 0 0
Sline precharge_seq precharge_logic 0 small switch_line
Sground precharge_logic 0 small 0 switch_ground
.model switch_line sw(vt=-0.5 ron=1m roff=1e12)
.model switch_ground sw(vt=0.5 ron=1m roff=1e12)

* PORTS
Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge 0 babuwb_rf

.control
set num_threads=1
save v(rfout) v(ready)

* STOP AND STEP
* 20 clock periods from the first edge at 2 ns, of which the post reads the last 8. A fixed step
* of 7.825 ps (a 2048th of a period) is 32 points on each period of the 64th harmonic, so the
* truncation error at 4 GHz stays small and no long step straddles a clock edge.
tran 7.825p 322.513n 0 7.825p
write spur.raw v(rfout) v(ready)

alter vsmall dc = 1
ac lin 1 3993.6meg 3993.6meg
let s21_db = db(2*v(rfout))
print s21_db
write spur_s21.raw v(rfout)
.endc
.end
