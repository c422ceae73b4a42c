# SEQUENCER FLOW AND ROUTED NETLIST
FLOW_BUILD   := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/wake_seq/base
FLOW_SOURCES := $(SEQ_RTL) flow/run_flow.sh flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
                flow/fastroute.tcl flow/time_corner.tcl
SEQ_ROUTED   := $(SEQ_BUILD)/wake_seq_routed.sp
SEQ_ROUTED_PORTS := clk,rst_n,enable,sleep_n,precharge,ready
SEQ_KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: flow seq-routed

flow: $(FLOW_BUILD)/figures.txt

seq-routed: $(SEQ_ROUTED)

$(FLOW_BUILD)/figures.txt: $(FLOW_SOURCES)
	rm -rf $(FLOW_BUILD)
	flow/run_flow.sh $(FLOW_BUILD) > $(FLOW_BUILD).figures.part
	mv $(FLOW_BUILD).figures.part $@
	cat $@

$(SEQ_BUILD)/wake_seq_routed.v: $(FLOW_BUILD)/figures.txt flow/routed_netlist.tcl
	@mkdir -p $(SEQ_BUILD)
	RESULTS=$(FLOW_RESULTS) NETLIST=$@ openroad -no_init -exit flow/routed_netlist.tcl > $(SEQ_BUILD)/wake_seq_routed.log 2>&1 \
	  || (tail -20 $(SEQ_BUILD)/wake_seq_routed.log; false)

$(SEQ_BUILD)/wake_seq_routed.json: $(SEQ_BUILD)/wake_seq_routed.v
	$(YOSYS) -q -p 'read_liberty -lib $(SEQ_KIT_LIBERTY); read_verilog $<; hierarchy -check -top wake_seq; write_json $@'

# Every kit cell that the sleep bench simulates must be extracted from its layout, so each needs a [[cell]] entry.
$(SEQ_ROUTED): $(SEQ_BUILD)/wake_seq_routed.json scripts/cells_to_spice.py $(CONFIG) | build/deps.stamp
	$(PYTHON) scripts/cells_to_spice.py $< $(SEQ_KIT_SPICE) $@.part --name wake_seq_routed --ports $(SEQ_ROUTED_PORTS)
	@for cell in $$(sed -n 's/^\* *[0-9][0-9]* \(sg13g2_[a-z0-9_]*\)$$/\1/p' $@.part); do \
	  grep -q "^name = \"$$cell\"" $(CONFIG) || { echo "$$cell has no [[cell]] entry in $(CONFIG)"; exit 1; }; \
	done
	mv $@.part $@
