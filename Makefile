# YAMTEP build, run and test
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout run test pytest signoff calibrate clean

all: logic layout

# SWITCH CORE LAYOUT
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/core.spice

build/layout/core.gds: layout/core.py spice/drv.spice
	klayout -zz -r layout/core.py

# Magic's extraction, with the fingers of each drawn instance merged into one device
build/layout/core.spice: build/layout/core.gds layout/merge.py spice/core.spice spice/drv.spice spice/sw.spice
	$(SIGNOFF) extract signoff/core.toml core -D core_netlist=
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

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

clean:
	rm -rf build
