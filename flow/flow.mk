# ----------------------------------------------------------------------------
# flow.mk  the sequencer's OpenROAD flow, included by the top Makefile
# ----------------------------------------------------------------------------
# make flow        runs flow/flow.tcl: ORFS on sky130hd into build/flow, then one OpenROAD
#                  report a corner; prints violations, slack_slow_ns, slack_fast_ns, area_um2
#                  and sw_skew_ns, and keeps them in build/flow/figures.txt
# make flow-plot   draws doc/plots/seq_layout.png from the routed GDS
# make skew_conv   conv at tt and ss_cold with sw_skew_ns added to the constant-potential
#                  enables (ac, cx, fc), outside CI

FLOW_RESULTS := build/flow/results/sky130hd/okera_seq/base
SKEW_CORNERS := tt,ss_cold

.PHONY: flow flow-figures flow-plot skew_conv
flow:
	@tclsh flow/flow.tcl

FLOW_INPUTS := rtl/okera_seq.sv flow/config.mk flow/okera_seq.sdc flow/flow.tcl meas/flow_meas.tcl
build/flow/figures.txt: $(FLOW_INPUTS)
	@tclsh flow/flow.tcl

# The sign-off bench. A row without corners asks for it at each corner at once: the lock lets
# the first run make the flow and the others print the figures of that same run.
flow-figures:
	@mkdir -p build
	@flock build/flow.lock $(MAKE) -s build/flow/figures.txt >/dev/null
	@cat build/flow/figures.txt

flow-plot: build/flow/figures.txt
	$(PYTHON_EXE) doc/plots/core_layout.py $(FLOW_RESULTS)/6_final.gds doc/plots/seq_layout.png

skew_conv: all build/skew_conv/conv_skew.sp build/skew_conv/okera_skew.spice
	signoff sim tests/skew_conv/skew_conv.toml conv_skew --corner $(SKEW_CORNERS) --samples 0 \
	  --out build/skew_conv/run

# The deck is conv reading the skewed copy of the converter.
build/skew_conv/conv_skew.sp: benches/conv.sp
	@mkdir -p $(@D)
	sed -e 's#^\.include \.\./spice/mux2\.spice$$#.include ../../spice/mux2.spice#' \
	    -e 's#^\.include \.\./spice/okera\.spice$$#.include okera_skew.spice#' $< > $@
	@grep -q '^\.include okera_skew\.spice$$' $@ || { echo "conv.sp includes no okera.spice"; rm -f $@; exit 1; }

# ac, cx and fc pass a digital buffer of the skew between the sequencer and their bridges.
build/skew_conv/okera_skew.spice: spice/okera.spice build/flow/figures.txt
	@mkdir -p $(@D)
	@skew=$$(sed -n 's/^sw_skew_ns = \([0-9.]*\)$$/\1/p' build/flow/figures.txt); \
	  test -n "$$skew" || { echo "build/flow/figures.txt has no sw_skew_ns"; exit 1; }; \
	  echo "skew on ac, cx, fc: $$skew ns"; \
	  sed -e '/^abrout \[/s/ d_ac / k_ac /' -e '/^abrout \[/s/ d_cx / k_cx /' -e '/^abrout \[/s/ d_fc / k_fc /' \
	      -e "/^\.model seq_out /a ackac d_ac k_ac seq_skew\nackcx d_cx k_cx seq_skew\nackfc d_fc k_fc seq_skew\n.model seq_skew d_buffer(rise_delay=$${skew}n fall_delay=$${skew}n)" \
	      $< > $@
	@test $$(grep -c '^abrout \[.* k_ac .* k_cx .* k_fc ' $@) -eq 1 -a $$(grep -c '^ack' $@) -eq 3 || \
	  { echo "okera.spice: the skew did not go in"; rm -f $@; exit 1; }
