# ----------------------------------------------------------------------------
# model.mk  the model's runs outside CI, included by the top Makefile
# ----------------------------------------------------------------------------
#   make model-bench       the model bench at the three corners (build/model/bench), whose
#                          parameters the runs below take
#   make model-linearity   INL and DNL of every code at each corner
#   make model-gain        SNDR and the levels' code errors against the OTA's gain, 66 .. 80 dB (tt)
#   make model-noise       SNDR with noise off and on, and with 1.0 and 1.5 pF (ff_hot)
#   make model-offset      the model's mid-scale offset against the OTA's offset (tt)
#   make model-plots       doc/plots/model_spectrum.png and model_inl_dnl.png (tt)
#   make model-records     all of the above; the results go to build/model/*.txt

MODEL_CORNERS := tt ss_cold ff_hot
MODEL_LIST    := tt,ss_cold,ff_hot
MODEL_BENCH   := build/model/bench/spec/model
MODEL_RUN     := tclsh model/model_run.tcl

.PHONY: model-bench model-linearity model-gain model-noise model-offset model-plots model-records

model-bench: all
	@mkdir -p build/model
	set -o pipefail; signoff sim signoff/okera.toml model --corner $(MODEL_LIST) --samples 0 \
	  --out build/model/bench | tee build/model/bench.txt

$(MODEL_BENCH)/%/model_params.txt:
	@test -s $@ || { echo "no model parameters at $*: run make model-bench first"; exit 1; }

model-linearity: $(foreach c,$(MODEL_CORNERS),$(MODEL_BENCH)/$(c)/model_params.txt)
	@set -o pipefail; for c in $(MODEL_CORNERS); do echo "---- $$c"; \
	  $(MODEL_RUN) ramp $(MODEL_BENCH)/$$c/model_params.txt build/model/ramp/$$c || exit 1; \
	done | tee build/model/linearity.txt

model-gain: $(MODEL_BENCH)/tt/model_params.txt
	set -o pipefail; $(MODEL_RUN) gain $< build/model/gain | tee build/model/gain.txt

model-noise: $(MODEL_BENCH)/ff_hot/model_params.txt
	set -o pipefail; $(MODEL_RUN) noise $< build/model/noise | tee build/model/noise.txt

model-offset: $(MODEL_BENCH)/tt/model_params.txt
	set -o pipefail; $(MODEL_RUN) offset $< build/model/offset | tee build/model/offset.txt

model-plots: $(MODEL_BENCH)/tt/model_params.txt
	test -s build/model/ramp/tt/inl_dnl.txt || $(MODEL_RUN) ramp $< build/model/ramp/tt
	$(MODEL_RUN) sndr $< build/model/plots
	python3 doc/plots/model_plots.py build/model/plots build/model/ramp/tt/inl_dnl.txt

model-records: model-bench model-linearity model-gain model-noise model-offset model-plots
