# OWN CHECK OF LU.b AND WIDE-LINE SPACE
LAYOUT_GDS ?= build/gds/babuwb_core.gds
LAYOUT_TOP ?= babuwb_core

.PHONY: layout-rules
layout-rules: $(LAYOUT_GDS) build/deps.stamp
	$(PYTHON) scripts/layout_rules.py $(LAYOUT_GDS) $(LAYOUT_TOP)
