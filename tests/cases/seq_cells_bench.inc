* seq_cells_bench.inc: the synthesised wake sequencer (kit cells at transistor level) with the clock running.
*
* Included by seq_cells_demo.sp (tt) and seq_cells_ff_hot.sp (ff, 125 C, 1.26 V),
* which give the MOS corner, .temp and the parameter vsup.  Needs PDK_ROOT and
* build/seq/wake_seq_cells.sp (make -f mk/seq.mk seq-cells).
*
* Events (clock rising edges at 2 ns + k*tclk):
*   0 to 10 ns  reset pulse (rst_n low), enable low.
*   30 ns       sleep window: idd_sleep_ua over 8 whole clock cycles.
*   ~162.8      enable rises 0.5 ns after a rising clock edge, the longest case.
*   300         enable drops for 5 ns after ready: full precharge again.
*   400         enable falls: sleep; idd_sleep2_ua over 4 whole cycles from 410 ns.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/seq/wake_seq_cells.sp

.param tclk = {1/62.4e6}
.param tedge = 100p

* The sequencer has its own supply so that its current is measured alone;
* the output buffers sit on another.
vseq vdd_seq 0 {vsup}
vbuf vdd_buf 0 {vsup}

vclk clk 0 pulse(0 {vsup} 2n {tedge} {tedge} {tclk/2 - tedge} {tclk})
vrst rst_n 0 pwl(0 0 10n 0 10.1n {vsup})
ven enable 0 pwl(0 0 {2n + 10*tclk + 0.5n} 0 {2n + 10*tclk + 0.6n} {vsup}
+ 300n {vsup} 300.1n 0 305n 0 305.1n {vsup}
+ 400n {vsup} 400.1n 0)

xseq clk rst_n enable sleep_n_l precharge_l ready_l vdd_seq 0 wake_seq_cells

* Kit buffers as in front of the wake switches; 50 fF of gate load each.
xbs sleep_n   sleep_n_l   vdd_buf 0 sg13g2_buf_4
xbp precharge precharge_l vdd_buf 0 sg13g2_buf_4
xbr ready     ready_l     vdd_buf 0 sg13g2_buf_4
cs sleep_n   0 50f
cp precharge 0 50f
cr ready     0 50f

.options method = gear reltol = 1e-4

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads = 1
save clk rst_n enable sleep_n precharge ready vdd_seq vseq#branch vbuf#branch
tran 100p 480n

let tc = 1/62.4e6
let vh = 0.5 * v(vdd_seq)[0]
meas tran t_en1   when v(enable)=vh rise=1
meas tran t_sl1   when v(sleep_n)=vh rise=1
meas tran t_pc1   when v(precharge)=vh rise=1
meas tran t_rd1   when v(ready)=vh rise=1
meas tran t_pcf1  when v(precharge)=vh fall=1
meas tran t_enf1  when v(enable)=vh fall=1
meas tran t_rdf1  when v(ready)=vh fall=1
meas tran t_en2   when v(enable)=vh rise=2
meas tran t_rd2   when v(ready)=vh rise=2
meas tran rd_max_drop5 max v(ready) from=301n to=304n

* Average supply currents over whole clock cycles.
let ts1 = 30e-9
let te1 = ts1 + 8 * tc
meas tran iseq_sleep avg vseq#branch from=$&ts1 to=$&te1
meas tran ibuf_sleep avg vbuf#branch from=$&ts1 to=$&te1
let ts2 = 410e-9
let te2 = ts2 + 4 * tc
meas tran iseq_sleep2 avg vseq#branch from=$&ts2 to=$&te2
let tw1 = 2e-9 + 11 * tc
let tw2 = tw1 + 4 * tc
meas tran iseq_wake avg vseq#branch from=$&tw1 to=$&tw2

let sleep_n_delay_ns   = (t_sl1 - t_en1) * 1e9
let precharge_delay_ns = (t_pc1 - t_en1) * 1e9
let ready_ns           = (t_rd1 - t_en1) * 1e9
let ready_periods      = (t_rd1 - t_en1) / tc
let precharge_fall_to_ready_ns = (t_rd1 - t_pcf1) * 1e9
let drop5_ready_fall_ns = (t_rdf1 - t_enf1) * 1e9
let drop5_ready_high_v  = rd_max_drop5
let drop5_ready_ns      = (t_rd2 - t_en2) * 1e9
let idd_sleep_ua        = -iseq_sleep * 1e6
let idd_sleep2_ua       = -iseq_sleep2 * 1e6
let idd_buffers_sleep_ua = -ibuf_sleep * 1e6
let idd_precharge_ua    = -iseq_wake * 1e6

echo "sleep_n_delay_ns = $&sleep_n_delay_ns"
echo "precharge_delay_ns = $&precharge_delay_ns"
echo "ready_ns = $&ready_ns"
echo "ready_periods = $&ready_periods"
echo "precharge_fall_to_ready_ns = $&precharge_fall_to_ready_ns"
echo "drop5_ready_fall_ns = $&drop5_ready_fall_ns"
echo "drop5_ready_high_v = $&drop5_ready_high_v"
echo "drop5_ready_ns = $&drop5_ready_ns"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "idd_sleep2_ua = $&idd_sleep2_ua"
echo "idd_buffers_sleep_ua = $&idd_buffers_sleep_ua"
echo "idd_precharge_ua = $&idd_precharge_ua"
.endc
