* babuwb powered-down current, routed sequencer at transistor level, clock running
.include ../circuits/babuwb_rf.sp
.include ports.inc
.include ../build/seq/wake_seq_routed.sp
.param tclk = '1/62.4e6'
.param band = 0  ; 1 for the high setting

* The supply pins vdd (amplifier) and vdd_seq (routed sequencer and its buffers) take the same
* source here, so i(Vdd) is the whole supply current of the macro.
Vdd vdd 0 {vdd}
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
Vband band 0 {band*vdd}

Xseq clk rst_n enable sleep_n_logic precharge_logic ready_logic vdd 0 wake_seq_routed
Xbuf_sleep sleep_n sleep_n_logic vdd 0 sg13g2_buf_4
Xbuf_precharge precharge precharge_logic vdd 0 sg13g2_buf_4
Xbuf_ready ready ready_logic vdd 0 sg13g2_buf_4
Cready ready 0 20f

Rsource rfin 0 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge band babuwb_rf

.control
set num_threads=1
save i(Vdd) i(Vref_out) i(Vband)
tran 100p 460n
* 24 whole clock cycles, starting 4 cycles after the first clock edge
meas tran idd_avg avg i(Vdd) from=66.103n to=450.718n
meas tran iref_avg avg i(Vref_out) from=66.103n to=450.718n
meas tran iband_avg avg i(Vband) from=66.103n to=450.718n
let idd_sleep_ua = -1e6*idd_avg
let iref_leak_ua = -1e6*iref_avg
let iband_ua = -1e6*iband_avg
* The reference pin's leakage is drawn from the chip's supply too
let i_sleep_total_ua = idd_sleep_ua + iref_leak_ua
print idd_sleep_ua iref_leak_ua i_sleep_total_ua iband_ua
.endc
.end
