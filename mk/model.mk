# ============================================================================
# model.mk : per-corner parameters of the timed model
# ============================================================================

MODEL_PARAMS  := model/diereg_params.svh
MODEL_CORNERS := tt,ss,ff,sf,fs
MODEL_OUT     := $(BUILD)/model/runs
MODEL_ACCESS  := $(BUILD)/model/access
MODEL_RUNS    ?=

.PHONY: model-params

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# The model bench takes about 4 CPU minutes a corner, so all does not run
# it. The output hold at ss and ff also takes the access bench's runs at
# both temperature ends, as the sign-off runs them. MODEL_RUNS names the
# output folder of an earlier sign-off run that holds the model bench at
# every corner and those access runs, which is read in place of new runs.
ifeq ($(MODEL_RUNS),)
model-params: netlists ctrl stimuli layout
	signoff sim signoff/diereg.toml model --corner $(MODEL_CORNERS) --samples 0 -j 2 \
	    --out $(MODEL_OUT)
	signoff sim signoff/diereg.toml access --corner ss,ff --at temp=0,70 --samples 0 -j 2 \
	    --out $(MODEL_ACCESS)
	tclsh scripts/model_params.tcl -runs $(MODEL_OUT) -access $(MODEL_ACCESS) -o $(MODEL_PARAMS)
else
model-params:
	tclsh scripts/model_params.tcl -runs $(MODEL_RUNS) -o $(MODEL_PARAMS)
endif
