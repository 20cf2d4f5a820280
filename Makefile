CELLS   := doric_startup doric_core doric_ota doric_trim doric_buffer doric_gain
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM   := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
TYPICAL  := --corner tt --at temp=27 --at vdd=3.3

.PHONY: all netlist typical check test signoff pending core-tempco npn-mismatch buffer-step psrr-quiet-gates spread-families sweeps clean

all: typical

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }
	@! grep -qi "error" build/xschem/$*.log || { cat build/xschem/$*.log; exit 1; }

# TYPICAL
typical: netlist
	signoff sim signoff/doric_ref.toml dc $(TYPICAL) 2>&1 | grep -E '^dc '
	signoff sim signoff/doric_ref.toml supply --corner tt 2>&1 | grep -E '^supply '
	signoff sim signoff/doric_ref.toml psrr $(TYPICAL) 2>&1 | grep -E '^psrr '

# CHECK
# Every step runs, so that a failed test still leaves the signoff verdict
# and the pending list in the log.
check: netlist
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# DESIGN SWEEPS, outside CI, results in doc/notes.rst
core-tempco: netlist
	benches/run_deck.sh tt benches/core_tempco.sp

npn-mismatch:
	benches/run_deck.sh tt benches/npn_mismatch.sp mismatch

buffer-step: netlist
	benches/run_deck.sh tt benches/buffer_step.sp
	benches/run_deck.sh ff_hot benches/buffer_step.sp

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

sweeps: core-tempco npn-mismatch buffer-step psrr-quiet-gates spread-families

clean:
	rm -rf build spec
