# OWN CHECK OF LU.b, WIDE-LINE SPACE, THE TIE RING AND THE CORE CURRENT PATH
LAYOUT_GDS ?= build/gds/babuwb_core.gds
LAYOUT_TOP ?= babuwb_core
# Above the ff_cold core current, 13.96 mA in the sparams bench on the extracted core.
LAYOUT_CORE_CURRENT_MA ?= 15
# A gated figure not yet met stands in signoff/pending as layout_rules:FIGURE, and is printed as open.
LAYOUT_OPEN = $(shell sed -n 's/^layout_rules:\([^ ]*\).*/--open \1/p' signoff/pending)

.PHONY: layout-rules
layout-rules: $(LAYOUT_GDS) build/deps.stamp signoff/pending
	$(PYTHON) scripts/layout_rules.py $(LAYOUT_GDS) $(LAYOUT_TOP) --ring --current $(LAYOUT_CORE_CURRENT_MA) \
	  $(LAYOUT_OPEN)
