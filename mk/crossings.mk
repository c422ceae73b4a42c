# CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature and passive ranges
# that the locked corners leave out. Run once outside CI, and recorded in runs/crossings.txt.
CROSSINGS_BENCHES ?= sparams noise sleep wake sparams_wide sparams_high noise_high
CROSSINGS_JOBS ?= 6

.PHONY: crossings
crossings: build deps
	$(PYTHON) scripts/crossings.py --config $(CONFIG) --jobs $(CROSSINGS_JOBS) --record runs/crossings.txt $(CROSSINGS_BENCHES)
