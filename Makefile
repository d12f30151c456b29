# rotor-follower
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := level step static offset supply ripple startup

.PHONY: test pytest signoff typical tables design mismatch_200 crossings budget plots clean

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

typical:
	@for bench in $(BENCHES); do \
		signoff sim signoff/rotor_follower.toml $$bench --corner tt || exit 1; \
	done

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

budget:
	python3 -m budget.budget

# after a signoff run
plots:
	python3 doc/plots.py

clean:
	rm -rf build
