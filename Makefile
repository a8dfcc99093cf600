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
# The sweeps' configuration is read too, since no CI run simulates it.
check: netlist layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) validate $(SWEEPS) || status=1; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# SWEEPS
# Longer runs, outside CI. Each target keeps its runs and what signoff sim
# printed under build/, with the table that signoff sim wrote (table.md) and
# its row values (values.csv) copied beside them. signoff sim exits non-zero
# on a missed row as on a failed run, so the target does too, and table.md
# tells which. No wall-clock limit is set, because each bench's own minutes
# bound its runs.
SWEEPS := sweeps/sweeps.toml
CROSSINGS := ss_hot,ff_hot_low_supply,ff_cold,ss_cold_low_rc,ff_hot_high_rc
CROSSING_BENCHES := op,startup,start_x0,loop,pd,psrr,dip,tc_body
SWEEP_JOBS := 3
comma := ,

.PHONY: crossings mismatch ramp1ms descent dipseeds

# $(call sweep,NAME,CONFIG,BENCHES,OPTIONS)
define sweep
@mkdir -p build/$(1)
@status=0; \
$(SIGNOFF) sim $(2) $(subst $(comma), ,$(3)) $(4) -j $(SWEEP_JOBS) \
  --out build/$(1)/runs > build/$(1)/sim.txt || status=1; \
cp build/$(1)/runs/spec/table.md build/$(1)/runs/spec/values.csv build/$(1)/ || status=1; \
cat build/$(1)/sim.txt; \
exit $$status
endef

crossings: netlist layout
	$(call sweep,crossings,$(SWEEPS),$(CROSSING_BENCHES),--corner $(CROSSINGS) --samples 0 --at range=0$(comma)1)

mismatch: netlist layout
	$(call sweep,mismatch,signoff/geoband.toml,op,--corner tt --samples 300)

ramp1ms: netlist layout
	$(call sweep,ramp1ms,$(SWEEPS),ramp1ms,--corner tt$(comma)ss_cold$(comma)ff_hot --samples 0 --at range=0$(comma)1)

# The slow descent to 1.25 V over 30 seeds at ss_cold.
descent: netlist layout
	$(call sweep,descent,$(SWEEPS),descent,--corner ss_cold --samples 30 --at range=0$(comma)1)

# The dip bench over 30 seeds at ss_cold, where the headroom flag trips in the
# 1.5 V dip.
dipseeds: netlist layout
	$(call sweep,dipseeds,$(SWEEPS),dip,--corner ss_cold --samples 30 --at range=0$(comma)1)
