# SIZING TABLES
TABLES_BUILD ?= build/tables

.PHONY: tables
tables: build/deps.stamp
	$(PYTHON) scripts/make_tables.py --build $(TABLES_BUILD) --csv tables/sg13_lv_nmos.csv
