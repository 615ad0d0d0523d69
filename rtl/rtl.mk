# ----------------------------------------------------------------------------
# rtl.mk  sequencer builds for d_cosim, and the seq bench
# ----------------------------------------------------------------------------
# seq ends with "failures = N" and "unknown_outputs = N"; a bench that does not reach its end
# exits non-zero and prints neither.

IVERILOG  ?= iverilog
VVP       ?= vvp
IVFLAGS   := -g2012 -Wall -Wno-timescale

SEQ_RTL   := rtl/okera_seq.sv
SEQ_MODEL := model/okera_model.sv
SEQ_TB    := tests/seq/okera_seq_tb.sv tests/seq/okera_seq_reset_tb.sv

.PHONY: cosim seq
all: cosim

cosim: build/cosim/okera_cosim.vvp build/cosim/okera_cosim2.vvp

build/cosim/okera_cosim.vvp: rtl/okera_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s okera_cosim -o $@ rtl/okera_cosim.sv $(SEQ_RTL)

build/cosim/okera_cosim2.vvp: rtl/okera_cosim2.sv rtl/okera_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s okera_cosim2 -o $@ rtl/okera_cosim2.sv rtl/okera_cosim.sv $(SEQ_RTL)

build/seq/okera_seq_tb.vvp: $(SEQ_TB) $(SEQ_RTL) $(SEQ_MODEL)
	@mkdir -p $(@D)
	@$(IVERILOG) $(IVFLAGS) -s okera_seq_tb -o $@ $(SEQ_RTL) $(SEQ_MODEL) $(SEQ_TB)

seq: build/seq/okera_seq_tb.vvp
	@$(VVP) -n $<
