* seq_cells_demo: the synthesised wake sequencer at transistor level with the clock running, tt, 27 C, 1.2 V.
*
* Run from any folder under build/, such as build/seq/run_cells_tt:
*   ngspice -b ../../../tests/cases/seq_cells_demo.sp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vsup = 1.2
.include seq_cells_bench.inc
.end
