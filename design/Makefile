# Design runs of rotor-follower (need PDK_ROOT and ngspice on PATH)

PYTHON ?= python3
COMMON := runs.py $(wildcard ../blocks/*.spice) ../measure/*.py

SAMPLES ?= 200

.PHONY: all slopes carried tdelay kickback pulse_loss droop chain gain noise transfer mismatch_200 crossings timestep timestep_step_finer timestep_model_finer

# each target already runs two ngspice processes at once
.NOTPARALLEL:

all: tdelay slopes carried kickback pulse_loss droop chain gain noise transfer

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

droop:
	$(PYTHON) droop.py

# the dead zone takes t_D from the tdelay CSV
pulse_loss: results/tdelay.csv
	$(PYTHON) pulse_loss.py

# the chain delay is judged against t_D/3 from the tdelay CSV
chain: results/tdelay.csv
	$(PYTHON) chain.py

gain:
	$(PYTHON) gain.py

# The running core's open-loop transfer, the judge of an input stage. TRANSFER_AS=NAME writes
# results/transfer_NAME.md instead, which transfer.md then carries as an earlier netlist's table.
transfer:
	$(PYTHON) transfer.py

# The input noise estimate takes the loop bandwidth from the tdelay CSV and the trip inverters' weight from
# slopes.md and gain.md, which must be for the same blocks (make -C design slopes gain).
noise: results/tdelay.csv
	$(PYTHON) noise.py

# Each signoff bench at its own maximum time step and at half of it, at the corners where its rows run, through
# signoff sim (results/timestep.md). STEPS="tt=10n,5n,2.5n ff=2.5n,1.25n,0.625n" runs those ladders at those
# corners instead. DESIGN_JOBS sets the runs at once. RESUME=1 simulates only the points whose run folder is not
# finished, FROM_RUNS=1 writes the result again from the last run's folders, and COARSE=DIR reads the runs at
# each bench's own step from the signoff run in DIR (such as ../build/signoff/rotor_follower) instead.
timestep:
	$(PYTHON) timestep.py $(foreach ladder,$(STEPS),--steps $(ladder)) $(if $(RESUME),--resume) $(if $(FROM_RUNS),--from-runs) $(if $(COARSE),--coarse-from $(abspath $(COARSE)))

# The step bench two halvings further down at tt, where halving its own step moves the gain-bandwidth at 150 pF
# by more than a tenth of its row's limit (results/timestep_step_finer.md); RESUME and FROM_RUNS as above.
timestep_step_finer:
	$(PYTHON) timestep.py --bench step --corner tt --steps step@tt=1.25n,0.625n,0.3125n --record timestep_step_finer $(if $(RESUME),--resume) $(if $(FROM_RUNS),--from-runs)

# The model bench two halvings further down at tt, where halving its own step moves the model_parameters row's
# figure by more than a tenth of its limit, and one further down at ff, where it gives no figure at either step
# (results/timestep_model_finer.md).
timestep_model_finer:
	$(PYTHON) timestep.py --bench model --corner tt,ff --steps model@tt=1.25n,0.625n,0.3125n --steps model@ff=0.625n,0.3125n --record timestep_model_finer $(if $(RESUME),--resume) $(if $(FROM_RUNS),--from-runs)

# Offset over SAMPLES fixed-seed mismatch samples at tt, through signoff sim on two cores. Only the full 200
# samples write design/results/mismatch_200.md and .csv, and a check with fewer (SAMPLES=4) writes to
# build/design/mismatch_4/.
mismatch_200:
	SAMPLES=$(SAMPLES) $(PYTHON) mismatch_200.py

# Every block's shortest design run and the level bench once at each crossing corner, results in
# design/results/crossings.md. CORNERS=sf,fs runs some of them and writes to build/design/sf+fs/ instead.
#
# A design run takes its corners from the environment as runs.CORNERS. CORNERS=main (the default) gives tt,
# ss and ff, CORNERS=crossings the corners of runs.CROSSINGS, and CORNERS=ff_low_hot,sf the named ones. Any set
# but main writes its results to build/design/SET/, so design/results/ keeps the main corners, and there
# tdelay must run before slopes and pulse_loss. A script that takes part
#   iterates runs.CORNERS and does not expect tt, ss or ff among them,
#   looks up its run lengths by corner.run_lengths, which is always tt, ss or ff,
#   passes one summary row a corner (corner, figures, and met, missed or could not run) to runs.write_result,
# and is listed in BLOCK_RUNS of crossings.py. That runs it once a corner, so a failure at one corner
# leaves the figures of the others.
crossings:
	$(PYTHON) crossings.py
