# SEQUENCER BUILD AND CHECKS
SEQ_BUILD   := build/seq
SEQ_RTL     := rtl/wake_seq.sv
SEQ_WRAPPER := rtl/wake_seq_cosim.v
SEQ_COSIM   := $(SEQ_BUILD)/wake_seq_cosim.so
SEQ_CELLS   := $(SEQ_BUILD)/wake_seq_cells.sp
SEQ_OUTPUTS := $(SEQ_COSIM) $(SEQ_CELLS)

NGSPICE  ?= ngspice
YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp

# vlnggen sits in share/ngspice/scripts under ngspice's install prefix.
SEQ_NGSPICE_PREFIX := $(patsubst %/bin/,%,$(dir $(shell command -v $(NGSPICE))))
VLNGGEN ?= $(SEQ_NGSPICE_PREFIX)/share/ngspice/scripts/vlnggen

SEQ_KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ_KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# Prints the deck's `name = number` lines and fails on a run that printed an empty figure.
define seq_run_deck
	@mkdir -p $(SEQ_BUILD)/$(1)
	cd $(SEQ_BUILD)/$(1) && PDK=ihp-sg13g2 $(NGSPICE) -b $(abspath $(2)) > log.txt 2>&1 \
	  || (tail -20 log.txt; false)
	@echo "== $(2)"; grep -E '^[A-Za-z0-9_]+ = ' $(SEQ_BUILD)/$(1)/log.txt
	@! grep -qE '^[A-Za-z0-9_]+ = *$$' $(SEQ_BUILD)/$(1)/log.txt \
	  || (echo "$(2): a figure was not measured, see $(SEQ_BUILD)/$(1)/log.txt"; false)
endef

.PHONY: seq-cosim seq-cells seq-demo seq-cosim-demo seq-cells-demo seq-cells-ff-hot seq-check seq-check-cells seq-bench seq-reset seq-clean

seq-cosim: $(SEQ_COSIM)

seq-cells: $(SEQ_CELLS) $(SEQ_BUILD)/wake_seq_cells.v

# vlnggen names the library after its first .v argument, writes into the
# current folder and refuses to run where an inputs.h lies.
$(SEQ_COSIM): $(SEQ_WRAPPER) $(SEQ_RTL) mk/seq.mk
	@mkdir -p $(SEQ_BUILD)
	rm -rf $(SEQ_BUILD)/wake_seq_cosim_obj_dir $@
	cd $(SEQ_BUILD) && $(NGSPICE) -- $(VLNGGEN) $(abspath $(SEQ_WRAPPER)) $(abspath $(SEQ_RTL)) \
	  > wake_seq_cosim.log 2>&1 || (tail -20 wake_seq_cosim.log; false)
	@test -f $@ || (tail -20 $(SEQ_BUILD)/wake_seq_cosim.log; echo "vlnggen made no $@"; false)

$(SEQ_BUILD)/wake_seq_cells.json: $(SEQ_RTL) scripts/synth_wake_seq.tcl
	@mkdir -p $(SEQ_BUILD)
	SEQ_BUILD=$(SEQ_BUILD) $(YOSYS) -q -l $(SEQ_BUILD)/wake_seq_cells.log -c scripts/synth_wake_seq.tcl

$(SEQ_BUILD)/wake_seq_cells.v: $(SEQ_BUILD)/wake_seq_cells.json ;

$(SEQ_CELLS): $(SEQ_BUILD)/wake_seq_cells.json scripts/cells_to_spice.py | build/deps.stamp
	$(PYTHON) scripts/cells_to_spice.py $< $(SEQ_KIT_SPICE) $@

seq-demo: seq-cosim-demo seq-cells-demo

seq-cosim-demo: $(SEQ_COSIM)
	$(call seq_run_deck,run_cosim_demo,tests/cases/seq_cosim_demo.sp)

seq-cells-demo: $(SEQ_CELLS)
	$(call seq_run_deck,run_cells_tt,tests/cases/seq_cells_demo.sp)

seq-cells-ff-hot: $(SEQ_CELLS)
	$(call seq_run_deck,run_cells_ff_hot,tests/cases/seq_cells_ff_hot.sp)

seq-check: $(SEQ_RTL) tests/cases/seq_rtl_check.sv
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -o $(SEQ_BUILD)/seq_rtl_check.vvp tests/cases/seq_rtl_check.sv $(SEQ_RTL)
	$(VVP) -n $(SEQ_BUILD)/seq_rtl_check.vvp | tee $(SEQ_BUILD)/seq_rtl_check.log | grep -v '^FAIL' | grep -E '^[a-z_]+ = '
	@grep -q '^failures = 0$$' $(SEQ_BUILD)/seq_rtl_check.log || (grep '^FAIL' $(SEQ_BUILD)/seq_rtl_check.log | head; false)

# The kit's cell models are read in place; Icarus cannot read their specify blocks.
seq-check-cells: $(SEQ_BUILD)/wake_seq_cells.v tests/cases/seq_rtl_check.sv
	$(IVERILOG) -g2012 -gno-specify -DGATE_LEVEL -o $(SEQ_BUILD)/seq_cells_check.vvp tests/cases/seq_rtl_check.sv \
	  $(SEQ_BUILD)/wake_seq_cells.v $(SEQ_KIT_VERILOG)/sg13g2_stdcell.v $(SEQ_KIT_VERILOG)/sg13g2_udp.v \
	  2>&1 | { grep -v 'sorry: ifnone' || true; }
	$(VVP) -n $(SEQ_BUILD)/seq_cells_check.vvp | tee $(SEQ_BUILD)/seq_cells_check.log | grep -v '^FAIL' | grep -E '^[a-z_]+ = '
	@grep -q '^failures = 0$$' $(SEQ_BUILD)/seq_cells_check.log || (grep '^FAIL' $(SEQ_BUILD)/seq_cells_check.log | head; false)

# SEQUENCER BENCH AND RESET TEST
# Both are the command benches sequencer and sequencer_reset. Each builds its own copy in
# SEQ_RUN_DIR and keeps stdout for its figures, so logs and FAIL lines go to files and stderr.
SEQ_RUN_DIR  ?= $(SEQ_BUILD)/bench
SEQ_TB       := benches/sequencer/wake_seq_tb.sv
SEQ_RESET_TB := benches/sequencer/wake_seq_reset_tb.sv
VERILATOR    ?= verilator

seq-bench:
	@mkdir -p $(SEQ_RUN_DIR)
	@$(VERILATOR) --binary --timing --no-sched-zero-delay -j 2 --top-module wake_seq_tb \
	  -Mdir $(SEQ_RUN_DIR)/obj_dir -o wake_seq_tb $(abspath $(SEQ_TB)) $(abspath $(SEQ_RTL)) \
	  > $(SEQ_RUN_DIR)/verilator.log 2>&1 || { tail -20 $(SEQ_RUN_DIR)/verilator.log >&2; false; }
	@$(SEQ_RUN_DIR)/obj_dir/wake_seq_tb > $(SEQ_RUN_DIR)/bench.log 2>&1 \
	  || { tail -20 $(SEQ_RUN_DIR)/bench.log >&2; false; }
	@grep '^FAIL' $(SEQ_RUN_DIR)/bench.log | head -20 >&2 || true
	@grep -qE '^failures = [0-9]+$$' $(SEQ_RUN_DIR)/bench.log \
	  || { echo "the bench printed no failures figure, see $(SEQ_RUN_DIR)/bench.log" >&2; false; }
	@grep -E '^(checks|ready_rises|random_events|gated_edges_in_ready|failures) = [0-9]+$$' $(SEQ_RUN_DIR)/bench.log

# The netlist is synthesised afresh in SEQ_RUN_DIR, so the test reads the RTL it is given.
seq-reset:
	@mkdir -p $(SEQ_RUN_DIR)/synth
	@SEQ_BUILD=$(SEQ_RUN_DIR)/synth $(YOSYS) -q -l $(SEQ_RUN_DIR)/synth/yosys.log -c scripts/synth_wake_seq.tcl \
	  > /dev/null 2>&1 || { tail -20 $(SEQ_RUN_DIR)/synth/yosys.log >&2; false; }
	@$(IVERILOG) -g2012 -o $(SEQ_RUN_DIR)/reset_rtl.vvp $(SEQ_RESET_TB) $(SEQ_RTL) \
	  > $(SEQ_RUN_DIR)/iverilog_rtl.log 2>&1 || { cat $(SEQ_RUN_DIR)/iverilog_rtl.log >&2; false; }
	@$(IVERILOG) -g2012 -gno-specify -DGATE_LEVEL -o $(SEQ_RUN_DIR)/reset_cells.vvp $(SEQ_RESET_TB) \
	  $(SEQ_RUN_DIR)/synth/wake_seq_cells.v $(SEQ_KIT_VERILOG)/sg13g2_stdcell.v $(SEQ_KIT_VERILOG)/sg13g2_udp.v \
	  > $(SEQ_RUN_DIR)/iverilog_cells.log 2>&1 || { cat $(SEQ_RUN_DIR)/iverilog_cells.log >&2; false; }
	@for netlist in rtl cells; do \
	  $(VVP) -n $(SEQ_RUN_DIR)/reset_$$netlist.vvp > $(SEQ_RUN_DIR)/reset_$$netlist.log 2>&1 \
	    || { tail -20 $(SEQ_RUN_DIR)/reset_$$netlist.log >&2; exit 1; }; \
	  grep '^FAIL' $(SEQ_RUN_DIR)/reset_$$netlist.log | head -20 >&2; \
	  grep -qE '^unknown_outputs = [0-9]+$$' $(SEQ_RUN_DIR)/reset_$$netlist.log \
	    && grep -qE '^samples = [1-9][0-9]*$$' $(SEQ_RUN_DIR)/reset_$$netlist.log \
	    || { echo "the $$netlist reset test printed no figures, see $(SEQ_RUN_DIR)/reset_$$netlist.log" >&2; exit 1; }; \
	done
	@cat $(SEQ_RUN_DIR)/reset_rtl.log $(SEQ_RUN_DIR)/reset_cells.log \
	  | awk -F' = ' '/^(samples|unknown_outputs) = / { sum[$$1] += $$2 } \
	      END { print "samples = " sum["samples"]; print "unknown_outputs = " sum["unknown_outputs"] }'

seq-clean:
	rm -rf $(SEQ_BUILD)
