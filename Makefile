CELLS   := doric_startup doric_core doric_ota doric_trim doric_buffer doric_gain
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM   := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
TYPICAL  := --corner tt --at temp=27 --at vdd=3.3

.PHONY: all netlist layout merged layout-png plots area typical check test signoff pending model-parameters trim-yield model-spread core-tempco npn-mismatch buffer-step buffer-hold psrr-quiet-gates spread-families crossings ramp-100ms sweeps clean

all: typical

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }
	@! grep -qi "error" build/xschem/$*.log || { cat build/xschem/$*.log; exit 1; }

# LAYOUT
# Magic prints the kit's via and generator complaints without failing, so the
# log is searched for them as well.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

DRAWN := doric_buffer doric_core doric_ota

layout: $(DRAWN:%=build/layout/%.gds)

# Each script writes the cell's GDS and its LEF view
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.lef
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@! grep -qiE "error|must be at least|couldn't find" build/layout/$*.log || { cat build/layout/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "Magic wrote no GDS for $*"; exit 1; }
	@test -s build/layout/$*.lef || { cat build/layout/$*.log; rm -f $@; echo "Magic wrote no LEF for $*"; exit 1; }

# MERGED FINGERS
# The extracted OTA's 40 input fingers on its tail bulk defeat ngspice's gmin
# stepping, so the cells below are simulated from Magic's extraction with
# each device's parallel fingers merged into one instance (doc/notes.rst).
# The same step drops the core's 30 dummy npn13G2, which LVS drops too, and
# gives every npn13G2 the schematic's selft=0.
MERGED := doric_core doric_ota

merged: $(MERGED:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice
	@mkdir -p build/merged
	signoff extract layout/extract.toml $* >build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) -m doric_ref.merge_fingers build/extracted/$*.spice $@

layout-png: layout
	@for cell in $(DRAWN); do $(KLAYOUT_PYTHON) doc/img/layout_png.py build/layout/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done

# DATASHEET
# Fresh runs at tt for the datasheet's plots, then the plots themselves
PLOT_AT := --at temp=27 --at vdd=3.3
PLOT_RUNS := trim noise model
PLOT_RUNS_AT := psrr buffer_loop core_loop startup_1us startup_1ms

plots: netlist layout
	@mkdir -p build/plots
	@for bench in $(PLOT_RUNS) $(PLOT_RUNS_AT); do \
	  at=; case " $(PLOT_RUNS_AT) " in *" $$bench "*) at="$(PLOT_AT)";; esac; \
	  echo "signoff sim $$bench --corner tt $$at"; \
	  signoff sim signoff/doric_ref.toml $$bench --corner tt $$at >build/plots/$$bench.txt 2>&1 || { tail -5 build/plots/$$bench.txt; exit 1; }; \
	done
	$(PYTHON) doc/img/plots.py
	$(MAKE) layout-png

# The drawn blocks' areas from their signoff reports, the other cells estimated
area: netlist
	$(PYTHON) -m doric_ref.area $(CELLS)

# TYPICAL
typical: netlist layout
	signoff sim signoff/doric_ref.toml dc $(TYPICAL) 2>&1 | grep -E '^dc '
	signoff sim signoff/doric_ref.toml supply --corner tt 2>&1 | grep -E '^supply '
	signoff sim signoff/doric_ref.toml psrr $(TYPICAL) 2>&1 | grep -E '^psrr '

# CHECK
# Every step runs, so that a failed test still leaves the signoff verdict
# and the pending list in the log.
# One worker a core, so that the sum of the run folders' times is the
# simulation's CPU time (doc/notes.rst, CI time); ngspice runs one thread a
# run.
SIGNOFF_JOBS ?= $(shell nproc)

check: netlist layout merged
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout merged
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# MODEL
# The typical parameter set comes from the model bench's run at tt.
MODEL_RUN := build/signoff/doric_ref.sim.model/spec/model

model-parameters: netlist layout
	signoff sim signoff/doric_ref.toml model --corner tt
	cp $(MODEL_RUN)/tt/parameters.json doric_ref/parameters/tt.json

# Trim yield of 1,000 parts a corner, drawn from the model's spread at that
# corner, after the one- and the two-temperature trim (results in doc/notes.rst)
MODEL_CORNERS := tt ss_cold ff_hot
comma := ,
empty :=
space := $(empty) $(empty)

build/model/corners.txt: netlist layout merged
	@mkdir -p build/model
	signoff sim signoff/doric_ref.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 3 >$@.log 2>&1 || { tail -5 $@.log; exit 1; }
	@grep -E '^model ' $@.log
	@for corner in $(MODEL_CORNERS); do cp $(MODEL_RUN)/$$corner/parameters.json build/model/$$corner.json || exit 1; done
	@mv $@.log $@

trim-yield: build/model/corners.txt
	$(PYTHON) -m doric_ref.trim_yield $(MODEL_CORNERS:%=build/model/%.json)

# The model's spread from 100 mismatch samples at typical, on seeds that CI
# does not use, then the same yield with that spread at every corner
SPREAD_RUN := build/signoff/model_spread.sim.model_spread/spec/model_spread

model-spread: build/model/corners.txt
	@mkdir -p build/model
	signoff sim benches/model_spread.toml model_spread --corner tt -j 1 >build/model/spread.txt 2>&1 || { tail -5 build/model/spread.txt; exit 1; }
	@grep -E '^(model_spread|row) ' build/model/spread.txt
	cp $(SPREAD_RUN)/tt/parameters.json build/model/spread_tt.json
	$(PYTHON) -m doric_ref.trim_yield --spread build/model/spread_tt.json $(MODEL_CORNERS:%=build/model/%.json)

# DESIGN SWEEPS, outside CI, results in doc/notes.rst
core-tempco: netlist
	benches/run_deck.sh tt benches/core_tempco.sp

npn-mismatch:
	benches/run_deck.sh tt benches/npn_mismatch.sp mismatch

buffer-step: netlist
	benches/run_deck.sh tt benches/buffer_step.sp
	benches/run_deck.sh ff_hot benches/buffer_step.sp

# Each block's shortest bench at the crossings of the specification's ranges,
# one bench at a time over every corner of benches/crossings.toml.
CROSSING_BENCHES := dc ladder gain_ladder core_loop follower psrr startup_1us power_down ready_threshold headroom

crossings: netlist layout merged
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench >build/crossings/$$bench.txt 2>&1 || status=1; \
	  grep -E '^row ' build/crossings/$$bench.txt || { tail -5 build/crossings/$$bench.txt; status=1; }; \
	done; exit $$status

# A 100 ms supply ramp at ss, -40 C and 3.3 V with ngspice's default
# tolerances, as a chip-level deck would run the macro: the drawn blocks and
# every block's schematic, each through 1 Ohm and with no supply resistance.
# The same runs are rows of make check.
ramp-100ms: netlist layout merged
	signoff sim signoff/integration.toml ramp_100ms --corner ss_cold_33
	signoff sim signoff/integration.toml ramp_100ms_direct --corner ss_cold_33
	signoff sim signoff/integration_schematic.toml ramp_100ms --corner ss_cold_33
	signoff sim signoff/integration_schematic.toml ramp_100ms_direct --corner ss_cold_33

buffer-hold: netlist
	benches/run_deck.sh ss_cold benches/buffer_hold.sp
	benches/run_deck.sh ff_hot benches/buffer_hold.sp


# The trim complements move to a rail of their own in a copy of the trim cell.
build/dev/doric_trim_quiet.spice: build/xschem/doric_trim.spice
	@mkdir -p build/dev
	sed -e 's/^\.subckt doric_trim \(.*\)$$/.subckt doric_trim_quiet \1 vgate/' \
	    -e '/^XMP[0-4] /s/ vdd vdd / vgate vgate /' $< >$@

psrr-quiet-gates: netlist build/dev/doric_trim_quiet.spice
	benches/run_deck.sh tt benches/psrr_quiet_gates.sp

# Untrimmed spread with one device family's mismatch at a time, 20 seeds each
SEEDS := $(shell seq 1 20)
spread-families: netlist
	@for family in mos hbt res; do \
	  for seed in $(SEEDS); do benches/run_deck.sh tt benches/spread.sp mismatch_$$family $$seed | grep '^vref_v'; done | \
	  awk -v family=$$family '{ v[NR] = $$3; sum += $$3 } END { mean = sum / NR; \
	    for (i = 1; i <= NR; i++) var += (v[i] - mean) ^ 2; \
	    printf "%s: %d samples, mean %.5f V, sigma %.3f %%\n", family, NR, mean, 100 * sqrt(var / (NR - 1)) / mean }'; \
	done

sweeps: core-tempco npn-mismatch buffer-step buffer-hold psrr-quiet-gates spread-families crossings ramp-100ms

clean:
	rm -rf build spec
