* seq_cosim_demo: the Verilator wake sequencer by d_cosim driving kit buffers at transistor level, tt.
*
* Run from a folder one level below the library, such as build/seq/run_cosim_demo:
*   ngspice -b ../../../tests/cases/seq_cosim_demo.sp
* It needs PDK_ROOT and build/seq/wake_seq_cosim.so (make -f mk/seq.mk seq-cosim).
*
* Events (clock rising edges at 2 ns + k*tclk):
*   10 ns   rst_n releases; enable is low (sleep).
*   ~50.6   enable rises 0.5 ns after a rising clock edge, the longest case.
*   200     enable drops for 5 ns after ready: everything must clear and a full
*           precharge follow.
*   300     rst_n pulses low for 3 ns during operation.
*   330     enable drops for 1 ns during that precharge: the count restarts.
*   450     enable falls: sleep.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vsup = 1.2
.param tclk = {1/62.4e6}
.param tedge = 100p

vdd vdd 0 {vsup}

* Stimulus, with 100 ps edges.
vclk clk 0 pulse(0 {vsup} 2n {tedge} {tedge} {tclk/2 - tedge} {tclk})
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vsup} 300n {vsup} 300.1n 0 303n 0 303.1n {vsup})
ven enable 0 pwl(0 0 {2n + 3*tclk + 0.5n} 0 {2n + 3*tclk + 0.6n} {vsup}
+ 200n {vsup} 200.1n 0 205n 0 205.1n {vsup}
+ 330n {vsup} 330.1n 0 331n 0 331.1n {vsup}
+ 450n {vsup} 450.1n 0)

* Analog to digital at half the supply; every bridge gets its real edges.
aadc [clk rst_n enable] [d_clk d_rst_n d_enable] adc_seq
.model adc_seq adc_bridge(in_low = {vsup/2} in_high = {vsup/2} rise_delay = 100p fall_delay = 100p)

* The sequencer: din = {enable, rst_n, clk}, dout = {ready, precharge, sleep_n}
* (the first node of each list is the vector's most significant bit).
aseq [d_enable d_rst_n d_clk] [d_ready d_precharge d_sleep_n] seq
.model seq d_cosim(simulation = "../wake_seq_cosim.so" delay = 100p)

adac [d_sleep_n d_precharge d_ready] [sleep_n_l precharge_l ready_l] dac_seq
.model dac_seq dac_bridge(out_low = 0 out_high = {vsup} out_undef = {vsup/2} t_rise = 100p t_fall = 100p)

* Kit buffers at transistor level, as in front of the wake switches; 50 fF of gate load each.
xbs sleep_n   sleep_n_l   vdd 0 sg13g2_buf_4
xbp precharge precharge_l vdd 0 sg13g2_buf_4
xbr ready     ready_l     vdd 0 sg13g2_buf_4
cs sleep_n   0 50f
cp precharge 0 50f
cr ready     0 50f

.options method = gear reltol = 1e-4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads = 1
save clk rst_n enable sleep_n precharge ready
tran 10p 480n

meas tran t_en1   when v(enable)=0.6 rise=1
meas tran t_sl1   when v(sleep_n)=0.6 rise=1
meas tran t_pc1   when v(precharge)=0.6 rise=1
meas tran t_pcf1  when v(precharge)=0.6 fall=1
meas tran t_rd1   when v(ready)=0.6 rise=1
meas tran t_enf1  when v(enable)=0.6 fall=1
meas tran t_rdf1  when v(ready)=0.6 fall=1
meas tran t_en2   when v(enable)=0.6 rise=2
meas tran t_pc2   when v(precharge)=0.6 rise=2
meas tran t_rd2   when v(ready)=0.6 rise=2
meas tran t_rstf  when v(rst_n)=0.6 fall=1
meas tran t_rdf2  when v(ready)=0.6 fall=2
meas tran t_en3   when v(enable)=0.6 rise=3
meas tran t_rd3   when v(ready)=0.6 rise=3
meas tran rd_max_drop5 max v(ready) from=201n to=204n
meas tran pc_max_drop5 max v(precharge) from=201n to=204n

let sleep_n_delay_ns   = (t_sl1 - t_en1) * 1e9
let precharge_delay_ns = (t_pc1 - t_en1) * 1e9
let ready_ns           = (t_rd1 - t_en1) * 1e9
let ready_periods      = (t_rd1 - t_en1) / 16.0256e-9
let precharge_fall_to_ready_ns = (t_rd1 - t_pcf1) * 1e9
let drop5_ready_fall_ns = (t_rdf1 - t_enf1) * 1e9
let drop5_ready_high_v  = rd_max_drop5
let drop5_precharge_high_v = pc_max_drop5
let drop5_precharge_delay_ns = (t_pc2 - t_en2) * 1e9
let drop5_ready_ns      = (t_rd2 - t_en2) * 1e9
let rst_ready_fall_ns   = (t_rdf2 - t_rstf) * 1e9
let drop1_ready_ns      = (t_rd3 - t_en3) * 1e9

echo "sleep_n_delay_ns = $&sleep_n_delay_ns"
echo "precharge_delay_ns = $&precharge_delay_ns"
echo "ready_ns = $&ready_ns"
echo "ready_periods = $&ready_periods"
echo "precharge_fall_to_ready_ns = $&precharge_fall_to_ready_ns"
echo "drop5_ready_fall_ns = $&drop5_ready_fall_ns"
echo "drop5_ready_high_v = $&drop5_ready_high_v"
echo "drop5_precharge_high_v = $&drop5_precharge_high_v"
echo "drop5_precharge_delay_ns = $&drop5_precharge_delay_ns"
echo "drop5_ready_ns = $&drop5_ready_ns"
echo "rst_ready_fall_ns = $&rst_ready_fall_ns"
echo "drop1_ready_ns = $&drop1_ready_ns"
.endc
.end
