# Design runs of rotor-follower (need PDK_ROOT and ngspice on PATH)

PYTHON ?= python3
COMMON := runs.py $(wildcard ../blocks/*.spice) ../measure/*.py

SAMPLES ?= 200

.PHONY: all slopes carried tdelay kickback pulse_loss mismatch_200

# each target already runs two ngspice processes at once
.NOTPARALLEL:

all: tdelay slopes carried kickback pulse_loss

tdelay:
	$(PYTHON) tdelay.py

# The slopes take t_D from the tdelay CSV, which is rebuilt first if it is older than the blocks.
slopes: results/tdelay.csv
	$(PYTHON) slopes.py

results/tdelay.csv: tdelay.py decks/tdelay.sp $(COMMON)
	$(PYTHON) tdelay.py

carried:
	$(PYTHON) carried.py

kickback:
	$(PYTHON) kickback.py

# the dead zone takes t_D from the tdelay CSV
pulse_loss: results/tdelay.csv
	$(PYTHON) pulse_loss.py

# Offset over SAMPLES fixed-seed mismatch samples at tt, through signoff sim on two cores. Only the full 200
# samples write design/results/mismatch_200.md and .csv, and a check with fewer (SAMPLES=4) writes to
# build/design/mismatch_4/.
mismatch_200:
	SAMPLES=$(SAMPLES) $(PYTHON) mismatch_200.py
