export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/babuwb.toml

.PHONY: all build deps typical test signoff iip3 clean

all: build

include mk/seq.mk
include mk/flow.mk
include mk/tables.mk
include mk/layout_rules.mk
include mk/modes.mk
include mk/crossings.mk
include mk/schematic.mk
include mk/datasheet.mk
include mk/model.mk

build: $(SEQ_OUTPUTS) $(SEQ_ROUTED) $(LAYOUT_GDS)

# CORE LAYOUT
# The kit's PCell library loads only in KLayout's own interpreter, with KLAYOUT_PATH on the kit.
$(LAYOUT_GDS): layout/babuwb_core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/babuwb_core.py -rd out=$(@:.gds=.part.gds) > build/layout.log 2>&1 \
	  || (grep -v destroy build/layout.log | tail -20; false)
	@test -s $(@:.gds=.part.gds) || (echo "the layout script wrote no GDS"; false)
	mv $(@:.gds=.part.gds) $@

doc/figures/layout.png: $(LAYOUT_GDS) layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# PYTHON PACKAGES
deps: build/deps.stamp

# The distribution's python3 refuses pip (PEP 668), so the packages live in a virtual environment.
build/deps.stamp: requirements.txt
	mkdir -p build
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# WHOLE CIRCUIT AT THE TYPICAL CORNER
typical: build deps
	signoff sim $(CONFIG) sparams --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) wake --corner tt

test: build deps seq-check seq-check-cells layout-rules
	$(PYTHON) -m pytest -q tests

signoff: build deps
	signoff run $(CONFIG)

# Longer than CI allows, so the result is recorded in runs/
iip3: build deps
	mkdir -p runs
	signoff sim $(CONFIG) iip3 --corner tt | tee build/iip3.log
	echo "# Written by make iip3 on $$(date -u +%F): two tones of -25 dBm at 3.95 and 4.05 GHz, extracted core, tt" > runs/iip3.txt
	grep -E 'row iip3' build/iip3.log >> runs/iip3.txt

clean:
	rm -rf build
