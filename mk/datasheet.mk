# DATASHEET FIGURES
# RUN is a signoff run folder. SENSITIVITY, when given, is the model's table of sensitivity loss.
RUN ?= build/signoff/babuwb
SENSITIVITY ?=
DATASHEET_FIGURES := doc/figures

.PHONY: datasheet-figures

datasheet-figures: deps
	$(PYTHON) -m babuwb.datasheet $(RUN) $(DATASHEET_FIGURES) $(if $(SENSITIVITY),--sensitivity $(SENSITIVITY))
