# DRILL: make targets. `make check` is the test command that CI runs (.ci/run).
# Python tools run from build/venv (made by `make venv` from requirements.txt) when it exists.
SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff pending loop tuning behavioural plots venv clean

# The test command: the measurement tests, then sign-off whole on each configuration; the pending list is
# printed after sign-off whatever its verdict.
check: test signoff

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

test:
	python3 -m pytest -q tests

signoff:
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	$(MAKE) --no-print-directory pending; exit $$rc

pending:
	@echo "== signoff/pending: what is not met or not built yet"; grep -vE '^\s*(#|$$)' signoff/pending

# The closed transistor loop at the typical corner, with its figures.
loop:
	signoff sim signoff/drill.toml loop --corner tt

# The oscillator's band bank at the typical corner.
tuning:
	signoff sim signoff/drill.toml tuning --corner tt

# The loop closed on behavioural blocks (no sign-off row).
behavioural:
	mkdir -p build/behavioural && cp benches/loop_behavioural.sp build/behavioural/ && cd build/behavioural && ngspice -b loop_behavioural.sp

# The committed plots, from the last `signoff run` (build/signoff/drill): tuning at tt (both temperatures) and
# the lock transient at tt.
RUN := build/signoff/drill/spec
plots:
	python3 benches/tuning.py --plot $(RUN)/tuning/tt_temp_-40/tuning.csv $(RUN)/tuning/tt_temp_105/tuning.csv docs/plots/tuning_tt.png
	python3 benches/loop.py --plot $(RUN)/loop/tt docs/plots/lock_tt.png

clean:
	rm -rf build/signoff build/behavioural build/dev
