* babuwb re-wake after a 5 ns drop of enable, with the sequencer and a -30 dBm tone at 4 GHz
.include ../circuits/babuwb_rf.sp
.include ports.inc
.include sequencer.inc
.param tclk = '1/62.4e6'
.param tenable = '2n + tclk + 0.5n'
.param tdrop = '2n + 8*tclk + 1n'
.param treenable = 'tdrop + 5n'

Vdd vdd 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Xref iref ref_diode ref_out reference_mirror

* CLOCK, RESET AND ENABLE
* The first wake is the longest, as in the wake bench. The drop starts 1 ns after a
* rising clock edge and ends 2 ns before the falling one, so no clock edge sees it.
Vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})
Rrst rst_source rst_n 50
Venable enable_source 0 pwl(0 0 {tenable} 0 {tenable + 100p} {vdd}
+ {tdrop} {vdd} {tdrop + 100p} 0 {treenable} 0 {treenable + 100p} {vdd})
Renable enable_source enable 50
Xseq clk rst_n enable sleep_n precharge ready vdd 0 wake_sequencer
Cready ready 0 20f

* TONE
* 20 mV of EMF is -30 dBm available from the 50 ohm source.
Vtone source 0 dc 0 sin(0 0.02 4g {tenable + 100p})
Rsource source rfin 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge 0 babuwb_rf

.control
set num_threads=1
save v(rfout) v(enable) v(ready) v(precharge)
* ngspice drops trtol to 1 with XSPICE devices, and the 10 ps step limit already bounds the error
set xtrtol=7
tran 10p 340n
write rewake.raw v(rfout) v(enable) v(ready) v(precharge)
.endc
.end
