# YAMTEP build, run and test
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout model run test pytest signoff calibrate crossings crossings-faults crossing-faults-sim \
        mismatch model-sweeps load-pull clock-range clock-stops clean

all: logic layout model

# VERILOG-A SWITCH MODEL
model: build/model/yamtep_sw.osdi

build/model/yamtep_sw.osdi: model/yamtep_sw.va
	mkdir -p $(@D)
	openvaf $< -o $@

# SWITCH CORE LAYOUT
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/core.spice

# The kit's PCell library writes a preprocessed module into the temporary folder and removes it,
# so two builds side by side (planted faults) need a folder each.
build/layout/core.gds: layout/core.py spice/drv.spice spice/sw.spice
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp klayout -zz -r layout/core.py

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
	$(SIGNOFF) sim signoff/yamtep.toml testpin --corner tt --samples 0
	$(PYTHON) -m measure.calibrate build/signoff/yamtep.sim.testpin/spec/testpin/tt

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := rx rxloop seq seqref sw drv det pa
CROSSING_CORNERS := ss_cold_top ff_hot_low ss_bcs ff_wcs

# The fault benches at the crossings that stress the stack. fendrop, fclken and frestart run at
# their worst points only, found at tt and ss_cold_top (doc/crossings.md, section "Worst points of
# the fault benches with parameters").
FAULT_BENCHES := fclkhi fclklo fclkone fstopen
FAULT_CORNERS := ss_cold_top ss_cold_low_vdd ff_cold_top
FENDROP_AT    := --at phase=0.25
FCLKEN_AT     := --at level=-1 --at tlead=2.5e-9
FRESTART_AT   := --at level=1 --at gap=8 --at phase=0.5 --at tclk_amp=0.6
CROSSING_OUT  ?= build/crossings
CROSSING_LABEL ?=

# one corner a call, so that each row line that signoff prints is that crossing's own
crossings: all
	rm -rf $(CROSSING_OUT); mkdir -p $(CROSSING_OUT)/faults
	for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --samples 0 -j 2 --out $(CROSSING_OUT)/$$corner > $(CROSSING_OUT)/$$corner.log 2>&1 & \
	done; wait
	$(MAKE) --no-print-directory crossing-faults-sim
	cat $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_OUT)/$(corner).log) \
	  $(CROSSING_OUT)/faults.log > $(CROSSING_OUT)/sim.log
	$(PYTHON) -m doc.crossings $(CROSSING_OUT)/sim.log $$(git rev-parse --short HEAD) doc/crossings.md "$(CROSSING_LABEL)"

crossings-faults: all
	rm -rf $(CROSSING_OUT); mkdir -p $(CROSSING_OUT)/faults
	$(MAKE) --no-print-directory crossing-faults-sim
	$(PYTHON) -m doc.crossings $(CROSSING_OUT)/faults.log $$(git rev-parse --short HEAD) doc/crossings.md "$(CROSSING_LABEL)"

# Two cores at most: the plain fault benches with -j 2, then the three with a point side by side
crossing-faults-sim:
	set -e; for corner in $(FAULT_CORNERS); do \
	  out=$(CROSSING_OUT)/faults/$$corner; \
	  $(SIGNOFF) sim benches/crossings.toml $(FAULT_BENCHES) --corner $$corner \
	    --samples 0 -j 2 --out $$out/plain > $$out.plain.log 2>&1 || true; \
	  { $(SIGNOFF) sim benches/crossings.toml fendrop --corner $$corner $(FENDROP_AT) \
	      -j 1 --out $$out/fendrop > $$out.fendrop.log 2>&1; \
	    $(SIGNOFF) sim benches/crossings.toml fclken --corner $$corner $(FCLKEN_AT) \
	      -j 1 --out $$out/fclken > $$out.fclken.log 2>&1; } & \
	  $(SIGNOFF) sim benches/crossings.toml frestart --corner $$corner $(FRESTART_AT) \
	    -j 1 --out $$out/frestart > $$out.frestart.log 2>&1 & \
	  wait; \
	done
	cat $(foreach corner,$(FAULT_CORNERS),$(addprefix $(CROSSING_OUT)/faults/$(corner).,plain.log fendrop.log fclken.log frestart.log)) \
	  > $(CROSSING_OUT)/faults.log

# Five pa samples at tt, outside CI; a failed sample is recorded, not fatal
mismatch: all
	-$(SIGNOFF) sim signoff/yamtep.toml pa --corner tt --samples 5 -j $(JOBS) --out build/signoff/mismatch
	$(PYTHON) -m measure.mismatch build/signoff/mismatch doc/mismatch.md

# The model at tt against the drain supply and the load, outside CI
model-sweeps: all
	$(SIGNOFF) sim signoff/yamtep.toml model --corner tt --out build/model/sweeps
	$(PYTHON) -m measure.model_sweep build/model/sweeps/spec/model/tt build/model/sweeps/spice \
	  "run 'signoff sim signoff/yamtep.toml model --corner tt' on commit $$(git rev-parse --short HEAD)" \
	  doc/model-sweeps.md doc/plots/model_sweeps.png

# The pa burst on the VSWR 2:1 circle at eight phases, ff with the top supplies at 85 C and -20 C,
# outside CI; a failed run is recorded in the table as a miss
LOAD_PULL_OUT ?= build/load-pull
LOAD_PULL_JOBS ?= 2

load-pull: all
	rm -rf $(LOAD_PULL_OUT); mkdir -p $(LOAD_PULL_OUT)
	git describe --always --dirty --exclude '*' > $(LOAD_PULL_OUT)/commit
	-$(SIGNOFF) sim signoff/yamtep.toml pa --corner ff_hot --samples 0 -j $(LOAD_PULL_JOBS) --at lpull=1 \
	  --at lphase=0,45,90,135,180,225,270,315 --at temp=85,-20 \
	  --out $(LOAD_PULL_OUT)/runs > $(LOAD_PULL_OUT)/sim.log 2>&1
	$(PYTHON) -m doc.load_pull $(LOAD_PULL_OUT) doc/load-pull.md doc/plots/load_pull.png

# The pa burst with the clock off its nominal, outside CI: the frequency at ff, -20 C with the top
# supplies, a common-mode second harmonic that widens the duty at ss_cold and there, and a phase
# step while sending at ff_cold_top and ff_hot. One ngspice thread a run; a failed run is recorded
# in the table as a miss. The pa rows' own load and temperature points are set to the plain load
# and each corner's temperature, so that every point runs once.
CLOCK_RANGE_OUT  ?= build/clock-range
CLOCK_RANGE_JOBS ?= 2
CLOCK_FREQUENCIES := 360e6,370e6,380e6,390e6,403e6,415e6,428e6,440e6
CLOCK_RANGE_SIM   = $(SIGNOFF) sim benches/crossings.toml pa --samples 0 -j $(CLOCK_RANGE_JOBS) \
                    --at lpull=0 --at lphase=0

clock-range: all
	rm -rf $(CLOCK_RANGE_OUT); mkdir -p $(CLOCK_RANGE_OUT)
	git describe --always --dirty --exclude '*' > $(CLOCK_RANGE_OUT)/commit
	-$(CLOCK_RANGE_SIM) --corner ff_cold_top --at temp=-20 --at pstep=90,180 \
	  --out $(CLOCK_RANGE_OUT)/step_cold > $(CLOCK_RANGE_OUT)/step_cold.log 2>&1
	-$(CLOCK_RANGE_SIM) --corner ff_hot --at temp=85 --at pstep=90,180 \
	  --out $(CLOCK_RANGE_OUT)/step_hot > $(CLOCK_RANGE_OUT)/step_hot.log 2>&1
	-$(CLOCK_RANGE_SIM) --corner ss_cold,ff_cold_top --at temp=-20 --at h2=0,0.0794,0.1645 \
	  --out $(CLOCK_RANGE_OUT)/duty > $(CLOCK_RANGE_OUT)/duty.log 2>&1
	-$(CLOCK_RANGE_SIM) --corner ff_cold_top --at temp=-20 --at fclk=$(CLOCK_FREQUENCIES) \
	  --out $(CLOCK_RANGE_OUT)/frequency > $(CLOCK_RANGE_OUT)/frequency.log 2>&1
	cat $(addprefix $(CLOCK_RANGE_OUT)/,frequency.log duty.log step_cold.log step_hot.log) \
	  > $(CLOCK_RANGE_OUT)/sim.log
	$(PYTHON) -m doc.clock_range $(CLOCK_RANGE_OUT) doc/clock-range.md doc/plots/clock_range.png

# The clock stopped high with en high at ff with the top supplies, at 85 C and -20 C, outside CI:
# after a low phase from a normal one to past the clock monitor's trip, and at each tenth of the
# sine's last period. Every row of the bench is set to the same point, so each point runs once;
# a failed run is recorded in the table as a miss.
CLOCK_STOPS_OUT  ?= build/clock-stops
CLOCK_STOPS_JOBS ?= 2
CLOCK_STOPS_HOLDS  := 0e-9,0.1e-9,0.2e-9,0.3e-9,0.4e-9,0.5e-9,0.75e-9,1e-9,1.25e-9,1.5e-9,1.75e-9,2e-9
CLOCK_STOPS_PHASES := 0,0.1,0.2,0.25,0.3,0.4,0.5,0.6,0.7,0.75,0.8,0.9
CLOCK_STOPS_DROPOUTS := $(shell $(PYTHON) -c "from doc.clock_stops import DROPOUT_HOLDS_NS as h; print(','.join(f'{x:g}e-9' for x in h))")
CLOCK_STOPS_SIM     = $(SIGNOFF) sim signoff/yamtep.toml fclkhi --corner ff_hot --samples 0 \
                      -j $(CLOCK_STOPS_JOBS) --at temp=85,-20 --at vdd=1.32 --at vpa=0.84 --at tclk_amp=0.6

clock-stops: all
	rm -rf $(CLOCK_STOPS_OUT); mkdir -p $(CLOCK_STOPS_OUT)
	git describe --always --dirty --exclude '*' > $(CLOCK_STOPS_OUT)/commit
	-$(CLOCK_STOPS_SIM) --at stop_phase=0.25 --at thold=$(CLOCK_STOPS_HOLDS) \
	  --out $(CLOCK_STOPS_OUT)/hold > $(CLOCK_STOPS_OUT)/hold.log 2>&1
	-$(CLOCK_STOPS_SIM) --at thold=0 --at stop_phase=$(CLOCK_STOPS_PHASES) \
	  --out $(CLOCK_STOPS_OUT)/phase > $(CLOCK_STOPS_OUT)/phase.log 2>&1
	-$(subst fclkhi,fdropout,$(CLOCK_STOPS_SIM)) --at thold=$(CLOCK_STOPS_DROPOUTS) \
	  --out $(CLOCK_STOPS_OUT)/dropout > $(CLOCK_STOPS_OUT)/dropout.log 2>&1
	cat $(addprefix $(CLOCK_STOPS_OUT)/,hold.log phase.log dropout.log) > $(CLOCK_STOPS_OUT)/sim.log
	$(PYTHON) -m doc.clock_stops $(CLOCK_STOPS_OUT) doc/clock-stops.md

clean:
	rm -rf build
