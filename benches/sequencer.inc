* Verilator sequencer by d_cosim, with the kit buffers that drive the switches

.subckt wake_sequencer clk rst_n enable sleep_n precharge ready vdd vss
Aadc [clk rst_n enable] [d_clk d_rst_n d_enable] adc_wake
.model adc_wake adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* din = {enable, rst_n, clk} and dout = {ready, precharge, sleep_n}, most significant bit first
Aseq [d_enable d_rst_n d_clk] [d_ready d_precharge d_sleep_n] wake_seq_model
.model wake_seq_model d_cosim(simulation="$ROOT/build/seq/wake_seq_cosim.so" delay=100p)

Adac [d_sleep_n d_precharge d_ready] [sleep_n_logic precharge_logic ready_logic] dac_wake
.model dac_wake dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

Xbuf_sleep sleep_n sleep_n_logic vdd vss sg13g2_buf_4
Xbuf_precharge precharge precharge_logic vdd vss sg13g2_buf_4
Xbuf_ready ready ready_logic vdd vss sg13g2_buf_4
.ends wake_sequencer
