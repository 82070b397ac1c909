# ==============================================================================
# Makefile  build, tests and benches of woltile
# ==============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/woltile.toml
CORNER   ?= tt
SHIFT    ?= 6
BUILD    := build
RTL      := $(wildcard rtl/*.sv)
BEHAV_VA := $(wildcard model/behavioural/*.va)
export TMPDIR := /tmp

.PHONY: all build test test-tcl test-rtl test-py budget noise-sizes phase-noise-plot gear-sweep loop loop-behavioural loops loops-table model tracking benches signoff clean

all: build

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: $(BUILD)/woltile_cosim.vvp $(BUILD)/woltile_model.vvp $(BUILD)/woltile_ctrl_tb.vvp $(BUILD)/model/phase_dco.osdi \
       $(patsubst model/behavioural/%.va,$(BUILD)/behavioural/%.osdi,$(BEHAV_VA))

$(BUILD)/woltile_cosim.vvp: $(RTL) model/woltile_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s woltile_cosim $(RTL) model/woltile_cosim.sv

$(BUILD)/woltile_ctrl_tb.vvp: $(RTL) $(wildcard tb/*.sv tb/*.svh)
	mkdir -p $(BUILD)
	iverilog -g2012 -Itb -o $@ -s woltile_ctrl_tb $(RTL) $(wildcard tb/*.sv)

$(BUILD)/woltile_model.vvp: $(RTL) model/woltile_model.sv model/phase_noise.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s woltile_model $(RTL) model/woltile_model.sv model/phase_noise.sv

$(BUILD)/model/phase_dco.osdi: model/phase_dco.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

$(BUILD)/behavioural/%.osdi: model/behavioural/%.va
	mkdir -p $(BUILD)/behavioural
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-rtl test-tcl test-py

test-tcl:
	tclsh tests/all.tcl

# The listed misses of the budget are strict xfails.
test-py:
	python3 -m pytest -q budget/tests

# Misses listed in tests/logic_misses.txt stay in the bench and do not fail here.
test-rtl: $(BUILD)/woltile_ctrl_tb.vvp
	vvp -n $(BUILD)/woltile_ctrl_tb.vvp > $(BUILD)/woltile_ctrl_tb.log
	grep -E '^(PASS|FAIL)' $(BUILD)/woltile_ctrl_tb.log
	tclsh tests/logic_misses.tcl $(BUILD)/woltile_ctrl_tb.log tests/logic_misses.txt

# Acquisition of every N over the fine step, Tres and start error limits, at
# tracking shift SHIFT, about six CPU minutes
gear-sweep: $(BUILD)/gear_sweep_tb.vvp
	vvp -n $< +track_shift=$(SHIFT) > $(BUILD)/gear_sweep.log; status=$$?; \
	    cat $(BUILD)/gear_sweep.log; grep -q '^gear sweep: .* misses$$' $(BUILD)/gear_sweep.log && exit $$status

$(BUILD)/gear_sweep_tb.vvp: $(RTL) $(wildcard tb/*.sv tb/*.svh)
	mkdir -p $(BUILD)
	iverilog -g2012 -Itb -o $@ -s gear_sweep_tb $(RTL) $(wildcard tb/*.sv)

# ------------------------------------------------------------------------------
# Benches through sign-off
# ------------------------------------------------------------------------------

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

model: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# Resolution tracking on the noisy model. The noise sizes come from
# model/noise_sizes.tcl unless WOLTILE_NOISE_SIZES names another file.
tracking: build
	$(SIGNOFF) sim $(CONFIG) tracking --corner $(CORNER)

# The same loop on the behavioural DCO, TDC and divider
loop-behavioural: build
	$(SIGNOFF) sim $(CONFIG) loop_behavioural --corner $(CORNER)

# ------------------------------------------------------------------------------
# Loop at N = 8 and 11, outside CI
# ------------------------------------------------------------------------------
# Six transistor loops of about 25 CPU minutes each, meant for make -j. A run
# that fails still leaves its log, and doc/loops.rst names it as failed.

LOOP_RATIOS  := 8 11
LOOP_CORNERS := tt ss ff
LOOP_RUNS    := $(foreach n,$(LOOP_RATIOS),$(foreach c,$(LOOP_CORNERS),loop_n$(n)_$(c)))

.PHONY: $(LOOP_RUNS)

loops: $(LOOP_RUNS)
	$(MAKE) loops-table

loops-table:
	tclsh doc/loops_table.tcl $(BUILD)/loops doc/loops.rst $(LOOP_RUNS)

$(LOOP_RUNS): loop_n%: build
	mkdir -p $(BUILD)/loops
	WOLTILE_LOOP_N=$(word 1,$(subst _, ,$*)) $(SIGNOFF) sim $(CONFIG) loop \
	    --corner $(word 2,$(subst _, ,$*)) --out $(BUILD)/loops/$@ > $(BUILD)/loops/$@.out 2>&1 || true

# ------------------------------------------------------------------------------
# Jitter budget and the model's noise sizes
# ------------------------------------------------------------------------------
# One jitter bench run at tt feeds the budget, model/noise_sizes.tcl and the
# phase-noise plot. Commit first, so that the generated file names the run.

JITTER_RUN  := $(BUILD)/jitter
JITTER_JSON := $(JITTER_RUN)/spec/jitter/tt/jitter_budget.json

budget: build
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt --out $(JITTER_RUN)

# Both read the run that make budget left in $(JITTER_RUN).
noise-sizes:
	python3 -m budget.noise_sizes $(JITTER_JSON) \
	    --run "$(SIGNOFF) sim $(CONFIG) jitter --corner tt, commit $$(git rev-parse --short HEAD)" > $(BUILD)/noise_sizes.tcl
	mv $(BUILD)/noise_sizes.tcl model/noise_sizes.tcl

phase-noise-plot:
	python3 doc/plots/plot_phase_noise.py $(JITTER_JSON) doc/phase_noise.png \
	    "signoff sim jitter, tt, commit $$(git rev-parse --short HEAD)"

benches: build
	for bench in dco tdc divider clock_buffer; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
