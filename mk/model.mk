# ============================================================================
# model.mk : per-corner parameters of the timed model
# ============================================================================

MODEL_PARAMS  := model/diereg_params.svh
MODEL_CORNERS := tt,ss,ff,sf,fs
MODEL_OUT     := $(BUILD)/model/runs
MODEL_RUNS    ?=

.PHONY: model-params

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# The model bench takes about 4 CPU minutes a corner, so all does not run
# it. MODEL_RUNS names the output folder of an earlier run of the model bench
# at every corner, which is read in place of a new run.
ifeq ($(MODEL_RUNS),)
model-params: netlists ctrl stimuli layout
	signoff sim signoff/diereg.toml model --corner $(MODEL_CORNERS) --samples 0 -j 2 \
	    --out $(MODEL_OUT)
	tclsh scripts/model_params.tcl -runs $(MODEL_OUT) -o $(MODEL_PARAMS)
else
model-params:
	tclsh scripts/model_params.tcl -runs $(MODEL_RUNS) -o $(MODEL_PARAMS)
endif
