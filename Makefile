# hound-correlator

SIGNOFF ?= signoff
CONFIG := signoff/correlator.toml
BUILD := build
COSIM := $(BUILD)/rtl/sequencer_cosim.vvp
CASES := whole residual power tap staircase trim
STIMULUS := $(CASES:%=benches/include/%_stimulus.inc)

.PHONY: all rtl stimulus sim macro trim staircase unit test mismatch run-times clean

all: rtl

# Build the sequencer for ngspice's d_cosim
rtl: $(COSIM)

$(COSIM): rtl/sequencer.sv benches/rtl/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Regenerate the committed bench stimulus from its case
stimulus: $(STIMULUS)

benches/include/%_stimulus.inc: tests/cases/%.case scripts/stimulus.tcl scripts/measure.tcl
	tclsh scripts/stimulus.tcl $< $@

# Run the whole macro at the typical corner
sim: rtl
	$(SIGNOFF) sim $(CONFIG) whole --corner tt --at run_long=1

# Run the trim procedure at the typical corner's four supply and temperature points
trim: rtl
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --at run_long=1

# Run the staircase at the typical corner
staircase: rtl
	$(SIGNOFF) sim $(CONFIG) staircase --corner tt --at run_long=1

# Run the other macro benches at the typical corner
macro: rtl
	$(SIGNOFF) sim $(CONFIG) residual --corner tt --at run_long=1
	$(SIGNOFF) sim $(CONFIG) power --corner tt --at run_long=1

# Run the measurement tests
unit:
	tclsh tests/all.tcl

# Run the tests and then the whole sign-off
test: rtl unit
	@mkdir -p $(BUILD)/stimulus
	@for case in $(CASES); do \
	    tclsh scripts/stimulus.tcl tests/cases/$$case.case $(BUILD)/stimulus/$$case.inc >/dev/null && \
	    cmp $(BUILD)/stimulus/$$case.inc benches/include/$${case}_stimulus.inc || exit 1; \
	done
	@echo "stimulus: committed files match their cases"
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory run-times; exit $$status

# Print the wall time of every bench run
run-times:
	@tclsh scripts/run_times.tcl $(BUILD)/signoff/correlator/spec

# Record the differencer's zero-input output over 30 mismatch samples
# Failed samples are recorded as such, not dropped.
mismatch: rtl
	@mkdir -p doc/results
	-$(SIGNOFF) sim $(CONFIG) diff_offset --corner tt --samples 30 > $(BUILD)/diff_offset.log 2>&1
	{ echo "# Differencer zero-input output, 30 mismatch samples at tt, schematic (make mismatch)"; \
	  grep -v "^Not a sign-off" $(BUILD)/diff_offset.log | sed 's/^/# /'; \
	  tclsh scripts/measure.tcl offsets $(BUILD)/signoff/correlator.sim.diff_offset/spec/diff_offset; } \
	  > doc/results/diff_offset.txt
	@cat doc/results/diff_offset.txt

clean:
	rm -rf $(BUILD)
