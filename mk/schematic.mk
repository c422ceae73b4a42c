# SCHEMATIC RUNS
# Device probes need the schematic's instance names, since the extracted devices are renumbered.
# These decks therefore run with --schematic, from a scratch configuration that adds each as a bench.
SCHEMATIC_JOBS ?= 4
CROSSING_NAMES := ss_cold_bcs,ff_hot_low,ss_hot_bcs,ff_cold_wcs,tt_cold,tt_hot
HEADROOM_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot,$(CROSSING_NAMES)

# $(1) bench, $(2) corners, $(3) figure that every corner must print, $(4) record header
define schematic_run
	mkdir -p build/schematic/$(1) runs
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "$(1)"\ndeck = "benches/$(1).sp"\nminutes = 3\n'; \
	  $(PYTHON) scripts/crossings.py --corner-tables; } > build/schematic/$(1)/babuwb.toml
	signoff sim build/schematic/$(1)/babuwb.toml $(1) --schematic --corner $(2) -j $(SCHEMATIC_JOBS) | tee build/schematic/$(1)/run.log
	@test $$(grep -c '^$(1) .*$(3)=' build/schematic/$(1)/run.log) -eq $$(echo $(2) | tr ',' '\n' | wc -l) \
	  || (echo "$(1): a corner gave no figures"; false)
	echo "# Written by make $@ on $$(date -u +%F): $(4)" > runs/$(1).txt
	grep -E '^$(1) ' build/schematic/$(1)/run.log >> runs/$(1).txt
endef

.PHONY: headroom sleep-legs
headroom: build deps
	$(call schematic_run,headroom,$(HEADROOM_CORNERS),m4_margin_mv,operating point of the schematic at the five corners and six crossings; M1's and M4's drain voltage against the model's vdss and the reference pin against its ceiling in mV)

sleep-legs: build deps
	$(call schematic_run,sleep_legs,ff_hot,total_ua,sleep bench on the schematic with the sequencer on a supply source of its own; currents in uA)
