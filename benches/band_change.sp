* babuwb band change while active, with the sequencer and a -30 dBm tone
.include ../circuits/babuwb_rf.sp
.include ports.inc
.include sequencer.inc
.param tclk = '1/62.4e6'
.param tenable = '2n + tclk + 0.5n'
.param tband = '2n + 8*tclk + 1n'
.param band_before = 0  ; setting before the change, 0 or 1
.param tone_frequency = 8g

Vdd vdd 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Xref iref ref_diode ref_out reference_mirror

* CLOCK, RESET AND ENABLE
Vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})
Rrst rst_source rst_n 50
Venable enable_source 0 pwl(0 0 {tenable} 0 {tenable + 100p} {vdd})
Renable enable_source enable 50
Xseq clk rst_n enable sleep_n precharge ready vdd 0 wake_sequencer
Cready ready 0 20f

* BAND
* The pin changes once ready has risen.
Vband band_source 0 pwl(0 {band_before*vdd} {tband} {band_before*vdd} {tband + 100p} {(1 - band_before)*vdd})
Rband band_source band 50

* TONE
Vtone source 0 dc 0 sin(0 0.02 {tone_frequency} {tenable + 100p})
Rsource source rfin 50
Rload rfout 0 50
Xpad1 rfin pad_port
Xpad2 rfout pad_port
Xdut rfin rfout vdd 0 iref sleep_n precharge band babuwb_rf

.control
set num_threads=1
save v(rfout) v(band) v(ready)
set xtrtol=7
tran 10p 340n
write band_change.raw v(rfout) v(band) v(ready)
.endc
.end
