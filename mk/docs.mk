# ============================================================================
# docs.mk : results tables and datasheet plots
# ============================================================================

RUN       ?= $(BUILD)/signoff/diereg
RUNNAME   ?=
PLOT_DIR  := $(BUILD)/plots
PLOT_DATA := $(PLOT_DIR)/data
READPATH  := $(PLOT_DIR)/readpath/spec/readpath/ss_temp_0.0
BLOCKLEAK := $(PLOT_DIR)/blockleak/spec/blockleak/ff
EDCHAR    := $(PLOT_DIR)/edchar/spec/edchar/tt

.PHONY: results plots plot-readpath plot-wmargin plot-standby plot-model plot-stackwidth

# ----------------------------------------------------------------------------
# Results tables
# ----------------------------------------------------------------------------
# RUN is a sign-off run folder and RUNNAME the name that the tables give it.
# The results table, its copy in the README and the datasheet's tables are
# written together, and none of them if the run lacks a figure.
results:
	@test -n "$(RUNNAME)" || { echo "results: name the run with RUNNAME=..." >&2; exit 1; }
	tclsh scripts/results.tcl -run "$(RUNNAME)" -tables doc/datasheet_tables.rst \
	    -pins meas/pins.tcl $(RUN)

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# The PNGs are committed, so these targets run by hand, not from all or CI.
# The readpath run is one whole-macro simulation of about 5 CPU minutes.
plots: plot-readpath plot-wmargin plot-standby plot-model plot-stackwidth

$(READPATH)/readpath.dat: bench/readpath.sp bench/harness.sp | netlists ctrl stimuli layout
	signoff sim signoff/diereg.toml readpath --corner ss --at temp=0 --samples 0 -j 1 \
	    --out $(PLOT_DIR)/readpath
	test -s $@

$(BLOCKLEAK)/run.log: bench/blockleak.sp | netlists ctrl
	signoff sim signoff/diereg.toml blockleak --corner ff --samples 0 -j 1 \
	    --out $(PLOT_DIR)/blockleak
	test -s $@

$(EDCHAR)/run.log: bench/edchar.sp bench/model/wordline_chain.sp | netlists layout
	signoff sim signoff/diereg.toml edchar --corner tt --samples 0 -j 1 \
	    --out $(PLOT_DIR)/edchar
	test -s $@

plot-readpath: $(READPATH)/readpath.dat scripts/plots.tcl scripts/plots/readpath.gp
	tclsh scripts/plots.tcl readpath $(READPATH) -data $(PLOT_DATA) -out doc/plots

plot-wmargin: scripts/plots.tcl scripts/plots/wmargin.gp
	tclsh scripts/plots.tcl wmargin $(RUN) -data $(PLOT_DATA) -out doc/plots

plot-standby: $(BLOCKLEAK)/run.log scripts/plots.tcl scripts/plots/standby.gp
	tclsh scripts/plots.tcl standby $(BLOCKLEAK)/run.log $(RUN)/spec/standby/ff/run.log \
	    $(RUN)/spec/standby/ff/post.log -data $(PLOT_DATA) -out doc/plots

plot-model: scripts/plots.tcl scripts/plots/model.gp
	tclsh scripts/plots.tcl model $(RUN) -data $(PLOT_DATA) -out doc/plots

plot-stackwidth: $(EDCHAR)/run.log scripts/plots.tcl scripts/plots/stackwidth.gp meas/edopt.tcl
	tclsh scripts/plots.tcl stackwidth $(EDCHAR) -data $(PLOT_DATA) -out doc/plots
