# YAMTEP build, run and test
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all run test pytest signoff calibrate mismatch clean

all: logic

include logic/rules.mk

run: all
	$(SIGNOFF) sim signoff/yamtep.toml pa --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

test: all pytest signoff

calibrate: all
	$(SIGNOFF) sim signoff/yamtep.toml testpin --corner tt
	$(PYTHON) -m measure.calibrate build/signoff/yamtep.sim.testpin/spec/testpin/tt

# Five pa samples at tt, outside CI; a failed sample is recorded, not fatal
mismatch: all
	-$(SIGNOFF) sim signoff/yamtep.toml pa --corner tt --samples 5 -j $(JOBS) --out build/signoff/mismatch
	$(PYTHON) -m measure.mismatch build/signoff/mismatch doc/mismatch.md

clean:
	rm -rf build
