XSCHEM ?= xschem
PYTHON ?= python3
SIGNOFF ?= signoff

# Every block is an xschem schematic. cells/geoband.spice is the hand-written
# top level that the benches include, not a block.
SCHEMATICS := $(wildcard cells/*.sch)
SYMBOLS := $(wildcard cells/*.sym)
NET_DIR := build/netlist
NETLISTS := $(patsubst cells/%.sch,$(NET_DIR)/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEM_DIR := build/xschem
XSCHEM_RC := $(XSCHEM_DIR)/xschemrc
XSCHEM_HOME := $(CURDIR)/$(XSCHEM_DIR)/home

.PHONY: netlist sim check clean
.DELETE_ON_ERROR:

netlist: $(NETLISTS)
	@test -n "$(SCHEMATICS)" || { echo "no block in cells/" >&2; exit 1; }

# XSCHEM SETUP
# The kit's rc file is sourced from a generated one that adds cells/ to the
# symbol path and makes the top level a .subckt, so each netlist is a block.
$(XSCHEM_RC): Makefile
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc" || \
	  { echo "no xschem setup under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 1; }
	mkdir -p $(XSCHEM_HOME)
	printf '%s\n' \
	  'source $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc' \
	  'append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  'set top_is_subckt 1' > $@

# NETLISTS
# Every netlist depends on every schematic and symbol because a block's
# netlist carries the subcircuits of the cells it instantiates. HOME points
# into build/ because xschem writes its own settings there and crashes
# without one.
$(NET_DIR)/%.spice: cells/%.sch $(SCHEMATICS) $(SYMBOLS) $(XSCHEM_RC)
	mkdir -p $(NET_DIR)
	rm -f $@
	HOME=$(XSCHEM_HOME) $(XSCHEM) -q -n -s -x --rcfile $(XSCHEM_RC) \
	  -o $(NET_DIR) --netlist_filename $*.spice $<
	@test -s $@ || { echo "$@: xschem wrote no netlist" >&2; exit 1; }
	@grep -Eq '^\.subckt $*( |$$)' $@ || \
	  { echo "$@: no .subckt $* line" >&2; exit 1; }
	@grep -Eq '^[A-Za-z]' $@ || \
	  { echo "$@: no device or instance" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || \
	  { echo "$@: a symbol is missing" >&2; exit 1; }

# LAYOUT
# gb_core is drawn by one Magic script from the kit's device generators.
# The GDS is removed first, so a script that stops early leaves none behind.
MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/gb_core.gds

build/layout/gb_core.gds: layout/gb_core.tcl
	@test -f "$(MAGIC_RC)" || { echo "no Magic setup under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 1; }
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/gb_core.tcl < /dev/null
	@test -s $@ || { echo "$@: Magic wrote no GDS" >&2; exit 1; }

# SIMULATION
# VREF and supply current at tt in both ranges, without mismatch samples
sim: netlist layout
	$(SIGNOFF) sim signoff/geoband.toml op --corner tt --samples 0 | grep -E '^op tt' | \
	  sed -E 's/^(op tt range=[0-9.]+): .*(vref=[^,]*).*(idd_ua=[^,]*).*/\1: \2 V, \3/'

# CHECKS
# Every step runs even after a failure, and the target fails if any did.
check: netlist layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# SWEEPS
# Longer runs, outside CI. Each target keeps its runs and what signoff sim
# printed under build/, then prints its table. A target fails when a run fails
# or its output can't be read, while a missed figure is a result in the table.
# No wall-clock limit is set, because each bench's own minutes bound its runs.
SWEEPS := sweeps/sweeps.toml
CROSSINGS := ss_hot,ff_hot_low_supply,ff_cold,ss_cold_low_rc,ff_hot_high_rc
CROSSING_BENCHES := op,startup,start_x0,loop,pd,psrr,dip,tc_body
SWEEP_JOBS := 3
comma := ,

.PHONY: crossings mismatch ramp1ms descent dipseeds

crossings: netlist layout
	@mkdir -p build/crossings
	@status=0; \
	$(SIGNOFF) sim $(SWEEPS) $(subst $(comma), ,$(CROSSING_BENCHES)) \
	  --corner $(CROSSINGS) --samples 0 --at range=0,1 -j $(SWEEP_JOBS) \
	  --out build/crossings/runs > build/crossings/sim.txt || status=1; \
	$(PYTHON) sweeps/sweep_table.py table build/crossings/sim.txt --rows signoff/geoband.toml \
	  --config $(SWEEPS) --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) || status=1; \
	exit $$status

mismatch: netlist layout
	@mkdir -p build/mismatch
	@status=0; \
	$(SIGNOFF) sim signoff/geoband.toml op --corner tt --samples 300 \
	  -j $(SWEEP_JOBS) --out build/mismatch/runs > build/mismatch/sim.txt || status=1; \
	$(PYTHON) sweeps/sweep_table.py mismatch build/mismatch/runs --rows signoff/geoband.toml \
	  --bench op --corner tt --samples 300 || status=1; \
	exit $$status

ramp1ms: netlist layout
	@mkdir -p build/ramp1ms
	@status=0; \
	$(SIGNOFF) sim $(SWEEPS) ramp1ms --corner tt,ss_cold,ff_hot --samples 0 \
	  --at range=0,1 -j $(SWEEP_JOBS) --out build/ramp1ms/runs > build/ramp1ms/sim.txt || status=1; \
	$(PYTHON) sweeps/sweep_table.py table build/ramp1ms/sim.txt --rows signoff/geoband.toml \
	  --config $(SWEEPS) --benches ramp1ms --corners tt,ss_cold,ff_hot || status=1; \
	exit $$status

# The slow descent to 1.25 V over 30 seeds at ss_cold. The table is the one
# signoff sim wrote, copied beside its output.
descent: netlist layout
	@mkdir -p build/descent
	@status=0; \
	$(SIGNOFF) sim $(SWEEPS) descent --corner ss_cold --samples 30 --at range=0,1 \
	  -j $(SWEEP_JOBS) --out build/descent/runs > build/descent/sim.txt || status=1; \
	cp build/descent/runs/spec/table.md build/descent/table.md || status=1; \
	exit $$status

# The dip bench over 30 seeds at ss_cold, where the headroom flag trips in the
# 1.5 V dip. The table is the one signoff sim wrote, copied beside its output.
dipseeds: netlist layout
	@mkdir -p build/dipseeds
	@status=0; \
	$(SIGNOFF) sim $(SWEEPS) dip --corner ss_cold --samples 30 --at range=0,1 \
	  -j $(SWEEP_JOBS) --out build/dipseeds/runs > build/dipseeds/sim.txt || status=1; \
	cp build/dipseeds/runs/spec/table.md build/dipseeds/table.md || status=1; \
	exit $$status
