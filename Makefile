# rotor-follower
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := level step static offset supply ripple startup model thd
# extra flags for signoff sim, such as -j 2 on a shared machine
SIMFLAGS ?=
export PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: test pytest signoff layout layout_png typical tables design noise mismatch_200 crossings budget plots clean
.PHONY: model model_parameters linearity thd

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

layout: build/layout/rotor_ota.gds

# Magic returns 0 after a script error, so the old GDS goes first and the new one must exist.
build/layout/rotor_ota.gds: layout/rotor_ota.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rotor_ota.tcl </dev/null >build/layout/rotor_ota.log 2>&1
	@test -s $@ || { tail -20 build/layout/rotor_ota.log; exit 1; }
	@grep "^rotor_ota:" build/layout/rotor_ota.log

layout_png: build/layout/rotor_ota.gds
	$(KLAYOUT_PYTHON) doc/layout_png.py

# signoff sim exits 1 for a missed row as well as for a run that failed, so each
# bench's output is read: a run line that holds no figures, or a row that was not
# measured, means that the bench could not run.
typical:
	@mkdir -p build/typical; missed=""; broken=""; \
	for bench in $(BENCHES); do \
		log=build/typical/$$bench.log; \
		signoff sim signoff/rotor_follower.toml $$bench --corner tt --samples 0 $(SIMFLAGS) > $$log 2>&1; \
		status=$$?; cat $$log; \
		if [ $$status -gt 1 ] || ! grep -q "^$$bench " $$log \
			|| grep "^$$bench " $$log | grep -qvE "^$$bench [^:]*: [A-Za-z_][A-Za-z0-9_]*=[^=, ]+(, [A-Za-z_][A-Za-z0-9_]*=[^=, ]+)*$$" \
			|| grep -qE "^$$bench [^:]*: .*=none|^row [^,]*, not measured" $$log; then \
			broken="$$broken $$bench"; \
		elif [ $$status -eq 1 ]; then \
			missed="$$missed $$bench"; \
		fi; \
	done; \
	echo "== typical corner"; \
	echo "missed rows in:$${missed:- none}"; \
	echo "could not run:$${broken:- none}"; \
	test -z "$$broken"

# the averaged model, compiled for hand runs (the model and thd benches compile their own copy)
model: build/model/rotor_ota_avg.osdi

build/model/rotor_ota_avg.osdi: model/rotor_ota_avg.va
	@mkdir -p build/model
	openvaf model/rotor_ota_avg.va -o $@

# model/parameters.csv from the model bench of the last signoff run (make test or signoff run)
MODEL_RUNS ?= build/signoff/rotor_follower/spec
model_parameters:
	python3 model/collect.py $(MODEL_RUNS)

# THD of the model at 20 Hz, fitted at each corner as in CI; the stretch row is printed, not judged
thd:
	signoff sim signoff/rotor_follower.toml thd --corner tt,ss,ff --samples 0 --out build/thd $(SIMFLAGS)

# follower error on the model from 5% to 95% of supply, from model/parameters.csv
linearity:
	python3 model/linearity.py

tables:
	$(MAKE) -C sizing tables
	$(MAKE) -C design tdelay

design:
	$(MAKE) -C design all

# long design runs outside CI
mismatch_200:
	$(MAKE) -C design mismatch_200

crossings:
	$(MAKE) -C design crossings

noise:
	$(MAKE) -C design noise

budget:
	python3 -m budget.budget

# after a signoff run
plots:
	python3 doc/plots.py

clean:
	rm -rf build
