# ----------------------------------------------------------------------------
# layout.mk  the core's layout, from layout/core.tcl
# ----------------------------------------------------------------------------

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/core.gds

# Magic goes on past a Tcl error and exits 0 at the end of its input, so the rule
# fails on an error in the log or a missing GDS.
build/layout/core.gds: layout/core.tcl
	@mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout.log 2>&1
	@if grep -q '^Error\|invalid command\|can.t read\|expected .* but got' build/layout.log; then \
	  grep '^Error\|invalid command\|can.t read\|expected .* but got' build/layout.log; exit 1; fi
	@test -s $@ || { echo "Magic wrote no $@ (build/layout.log)"; exit 1; }
