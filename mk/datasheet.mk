# DATASHEET FIGURES
# RUN is a signoff run folder, and LABEL names it in the footers. SENSITIVITY, when given, is the
# model's table of sensitivity loss.
RUN ?= build/signoff/babuwb
SENSITIVITY ?=
LABEL ?=
DATASHEET_FIGURES := doc/figures

.PHONY: datasheet-figures

datasheet-figures: deps
	$(PYTHON) -m babuwb.datasheet $(RUN) $(DATASHEET_FIGURES) $(if $(LABEL),--label "$(LABEL)") $(if $(SENSITIVITY),--sensitivity $(SENSITIVITY))
