# OKERA build. Everything is made from source into build/; nothing there is committed.
SHELL   := /bin/bash
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETS    := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
XSCHEM  := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists conv test meas-test signoff clean
# A recipe that fails leaves no target behind (xschem writes its netlist before it reports).
.DELETE_ON_ERROR:
# Everything that the benches read: schematic netlists, the sequencer compiled for d_cosim
# and the core's layout.
all: netlists cosim layout

# The main job: the whole converter on transistors at typical, printing its codes.
conv: all
	signoff sim signoff/okera.toml conv --corner tt --samples 0

# The tests: the measurement code's own tests, then sign-off of every configuration, whole.
test: meas-test signoff

meas-test:
	tclsh meas/tests/all.tcl

signoff: all
	@rc=0; for c in $(CONFIGS); do \
	  t0=$$(date +%s); signoff run $$c || rc=1; \
	  echo "wall time of signoff run $$c: $$(( $$(date +%s) - t0 )) s"; \
	done; exit $$rc

netlists: $(NETS)

# xschem writes a netlist of each schematic with its subcircuits below it.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sch) $(wildcard cells/*.sym) cells/xschemrc | build/xschem
	@mkdir -p $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/xschem:
	mkdir -p $@

clean:
	rm -rf build

# The sequencer's rules (cosim, seq) live beside the RTL.
-include rtl/rtl.mk
-include layout/layout.mk
