* Supplies, reference and sequencer drive of the wake benches
.param tclk = '1/62.4e6'
.param tenable = '2n + tclk + 0.5n'

Vdd vdd 0 {vdd}
Vref_diode ref_diode 0 {vdd}
Vref_out ref_out 0 {vdd}
Xref iref ref_diode ref_out reference_mirror

* CLOCK, RESET AND ENABLE
* Enable comes just after a rising clock edge, the longest wake.
Vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p {tclk/2 - 100p} {tclk})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})
Rrst rst_source rst_n 50
Venable enable_source 0 pwl(0 0 {tenable} 0 {tenable + 100p} {vdd})
Renable enable_source enable 50
Xseq clk rst_n enable sleep_n precharge ready vdd 0 wake_sequencer
Cready ready 0 20f
