# Design runs of rotor-follower (need PDK_ROOT and ngspice on PATH)

PYTHON ?= python3
COMMON := runs.py core.py $(wildcard ../blocks/*.spice) ../measure/*.py

.PHONY: all slopes chain carried tdelay kickback pulse_loss

# each target already runs two ngspice processes at once
.NOTPARALLEL:

all: tdelay slopes chain carried kickback pulse_loss

tdelay:
	$(PYTHON) tdelay.py

slopes:
	$(PYTHON) slopes.py

# The chain compares with t_D, and pulse_loss takes I_ON from tdelay and t_ramp and G from slopes.
# Each CSV is rebuilt first if it is older than the blocks.
chain: results/tdelay.csv
	$(PYTHON) chain.py

pulse_loss: results/tdelay.csv results/slopes.csv
	$(PYTHON) pulse_loss.py

results/tdelay.csv: tdelay.py decks/tdelay.sp $(COMMON)
	$(PYTHON) tdelay.py

results/slopes.csv: slopes.py decks/slopes.sp decks/gain.sp decks/trip.sp $(COMMON)
	$(PYTHON) slopes.py

carried:
	$(PYTHON) carried.py

kickback:
	$(PYTHON) kickback.py
