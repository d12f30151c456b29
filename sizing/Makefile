# Sizing tables from ngspice (needs PDK_ROOT and ngspice on PATH)

PYTHON ?= python3

# tables/ is also a folder, so the target must stay phony
.PHONY: tables
tables:
	$(PYTHON) make_tables.py
