# ============================================================================
# stim.mk : bench stimuli written from the patterns
# ============================================================================

PATTERNS := march access standby power wake model
STIMULI  := $(PATTERNS:%=$(BUILD)/bench/%.spice)

.PHONY: stimuli
all: stimuli

stimuli: $(STIMULI)

$(BUILD)/bench/%.spice: bench/stimulus.tcl meas/pattern.tcl | $(BUILD)/bench
	tclsh bench/stimulus.tcl $* $@

$(BUILD)/bench:
	mkdir -p $@
