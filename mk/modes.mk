# MODE CASES AT THE TRANSISTOR LEVEL
MODES_BUILD := build/modes
MODES_STOP  := 340e-9

.PHONY: rewake reset-case band-change band-up band-down

rewake: build deps | $(MODES_BUILD)
	$(call modes_case,rewake,re-enable,$@,a 5 ns drop of enable after ready)

reset-case: build deps | $(MODES_BUILD)
	$(call modes_case,reset,release of rst_n,$@,a 20 ns pulse of rst_n after ready)

# Band change while active, each way, with a tone in the setting that the change selects
band-change: band-up band-down

band-up: build deps | $(MODES_BUILD)
	$(call band_case,band_up,0,8e9,a change of band from 0 to 1 after ready with an 8 GHz tone)

band-down: build deps | $(MODES_BUILD)
	$(call band_case,band_down,1,4e9,a change of band from 1 to 0 after ready with a 4 GHz tone)

$(MODES_BUILD):
	mkdir -p $@

# Each case runs from a scratch copy of the configuration with its bench and two rows of its
# own. signoff run simulates only the benches that a row uses, so CI never runs these.
define modes_config
$(file <$(CONFIG))

[[bench]]
name = "$(1)"
deck = "benches/$(1).sp"
post = "$(PYTHON) -m babuwb.modes $(1) $$SIGNOFF_DIR --stop $(MODES_STOP) --emf 0.02 --tone 4e9 --clock 62.4e6"
minutes = 10

[[spec]]
name = "$(1)_ready"
figure = "$(1).ready_periods"
min = 4
max = 6
corners = ["tt"]
reason = "a mode case run by make at the typical corner"
about = "Clock periods from the $(2) to ready, a full precharge"

[[spec]]
name = "$(1)_recovery"
figure = "$(1).recovery_ns"
max = 200.0
unit = "ns"
corners = ["tt"]
reason = "a mode case run by make at the typical corner"
about = "From the $(2) to the output tone within 0.5 dB of its settled amplitude"
endef

# The scratch configuration is written while make expands the recipe, before any line runs.
# The record keeps the whole output of signoff sim, failures too.
define modes_case
	$(file >$(MODES_BUILD)/$(1).toml,$(call modes_config,$(1),$(2)))
	$(call record_case,$(1),$(3),$(4))
endef

define record_case
	@started=$$(date +%s); \
	signoff sim $(MODES_BUILD)/$(1).toml $(1) --corner tt > $(MODES_BUILD)/$(1).log 2>&1; status=$$?; \
	{ echo "# Written by make $(2) on $$(date -u +%F): $(3), tt"; \
	  echo "# signoff sim $(MODES_BUILD)/$(1).toml $(1) --corner tt, exit status $$status after $$(( $$(date +%s) - started )) s"; \
	  cat $(MODES_BUILD)/$(1).log; } > runs/$(subst -,_,$(2)).txt; \
	cat runs/$(subst -,_,$(2)).txt; \
	grep -q '^$(1) tt.*=' $(MODES_BUILD)/$(1).log || { echo "make $(2): no figures were printed"; exit 1; }; \
	exit $$status
endef

define band_config
$(file <$(CONFIG))

[[bench]]
name = "$(1)"
deck = "benches/band_change.sp"
post = "$(PYTHON) -m babuwb.modes band $$SIGNOFF_DIR --stop $(MODES_STOP) --emf 0.02 --tone $(3)"
minutes = 20

[[spec]]
name = "$(1)_recovery"
figure = "$(1).recovery_ns"
max = 200.0
unit = "ns"
corners = ["tt"]
reason = "a mode case run by make at the typical corner"
at = {band_before = ["$(2)"], tone_frequency = ["$(3)"]}
about = "From the change of band to the output tone within 0.5 dB of its settled amplitude"
endef

define band_case
	$(file >$(MODES_BUILD)/$(1).toml,$(call band_config,$(1),$(2),$(3)))
	$(call record_case,$(1),$(subst _,-,$(1)),$(4))
endef
