# OWN CHECK OF LU.b, WIDE-LINE SPACE, THE TIE RING AND THE CORE CURRENT PATH
LAYOUT_GDS ?= build/gds/babuwb_core.gds
LAYOUT_TOP ?= babuwb_core
# Above the ff_cold core current, 13.96 mA in the sparams bench on the extracted core.
LAYOUT_CORE_CURRENT_MA ?= 15

.PHONY: layout-rules
layout-rules: $(LAYOUT_GDS) build/deps.stamp
	$(PYTHON) scripts/layout_rules.py $(LAYOUT_GDS) $(LAYOUT_TOP) --ring --current $(LAYOUT_CORE_CURRENT_MA)
