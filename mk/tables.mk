# SIZING TABLES
PYTHON ?= python3
TABLES_BUILD ?= build/tables

.PHONY: tables
tables:
	$(PYTHON) scripts/make_tables.py --build $(TABLES_BUILD) --csv tables/sg13_lv_nmos.csv
