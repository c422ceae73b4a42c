* seq_cells_ff_hot: the synthesised wake sequencer at transistor level with the clock running, ff, 125 C, 1.26 V.
*
* Run from any folder under build/, such as build/seq/run_cells_ff_hot:
*   ngspice -b ../../../tests/cases/seq_cells_ff_hot.sp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.temp 125
.param vsup = 1.26
.include seq_cells_bench.inc
.end
