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

.PHONY: all build test flow routed-plot results-table cpu-table test-tcl test-rtl test-py budget noise-sizes phase-noise-plot jitter-check jitter-group-check gear-sweep loop loop-behavioural agreement-records loops loops-table model tracking tracking-noisy ring-noise benches signoff clean \
        wire-study wire-study-table crossings crossings-table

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

test-tcl: $(BUILD)/model/phase_dco.osdi
	tclsh tests/all.tcl

# The listed misses of the budget are strict xfails.
test-py:
	python3 -m pytest -q budget/tests

# Misses listed in tests/logic_misses.txt stay in the bench and do not fail here.
# LOGIC_GROUPS (letters of the case groups, for example a) runs those alone.
test-rtl: $(BUILD)/woltile_ctrl_tb.vvp
	vvp -n $(BUILD)/woltile_ctrl_tb.vvp $(if $(LOGIC_GROUPS),+only=$(LOGIC_GROUPS)) > $(BUILD)/woltile_ctrl_tb.log
	grep -E '^(PASS|FAIL)' $(BUILD)/woltile_ctrl_tb.log
	tclsh tests/logic_misses.tcl $(BUILD)/woltile_ctrl_tb.log tests/logic_misses.txt $(LOGIC_GROUPS)

# Acquisition of every N over the fine step, Tres and start error limits, at
# tracking shift SHIFT, about six CPU minutes
gear-sweep: $(BUILD)/gear_sweep_tb.vvp
	vvp -n $< +track_shift=$(SHIFT) > $(BUILD)/gear_sweep.log; status=$$?; \
	    cat $(BUILD)/gear_sweep.log; grep -q '^gear sweep: .* misses$$' $(BUILD)/gear_sweep.log && exit $$status

$(BUILD)/gear_sweep_tb.vvp: $(RTL) $(wildcard tb/*.sv tb/*.svh)
	mkdir -p $(BUILD)
	iverilog -g2012 -Itb -o $@ -s gear_sweep_tb $(RTL) $(wildcard tb/*.sv)

# The logic on a ring whose white FM walks WALK ps a reference cycle, with
# the sigma-delta's edges integrated, from Tres code TRES at tracking shift
# SHIFT, one line for each 2000 cycles, about 3 CPU s a line
WALK    ?= 0.22
TRES    ?= 127
WINDOWS ?= 52
SEED    ?= 11

ring-noise: $(BUILD)/ring_noise_tb.vvp
	vvp -n $< +walk=$(WALK) +tres=$(TRES) +windows=$(WINDOWS) +track_shift=$(SHIFT) +seed=$(SEED)

$(BUILD)/ring_noise_tb.vvp: $(RTL) $(wildcard tb/*.sv tb/*.svh)
	mkdir -p $(BUILD)
	iverilog -g2012 -Itb -o $@ -s ring_noise_tb $(RTL) $(wildcard tb/*.sv)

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

# The tracking bench with its noisy case at NOISY_DBC, outside CI. CI runs
# that case at -91.5 dBc/Hz.
NOISY_DBC ?= -88

tracking-noisy: build
	mkdir -p $(BUILD)/tracking_noisy
	git rev-parse --short HEAD > $(BUILD)/tracking_noisy/$(CORNER)_$(NOISY_DBC).commit
	WOLTILE_NOISY_DBC=$(NOISY_DBC) $(SIGNOFF) sim $(CONFIG) tracking --corner $(CORNER) \
	    --out $(BUILD)/tracking_noisy/$(CORNER)_$(NOISY_DBC) > $(BUILD)/tracking_noisy/$(CORNER)_$(NOISY_DBC).out 2>&1

# The same loop on the behavioural DCO, TDC and divider
loop-behavioural: build
	$(SIGNOFF) sim $(CONFIG) loop_behavioural --corner $(CORNER)

# ------------------------------------------------------------------------------
# Recorded transistor loops of the agreement tests, outside CI
# ------------------------------------------------------------------------------
# Three loop bench runs at tt whose start trims aim at first time errors of
# 65, 80 and 95 ps, about 13 CPU minutes each, meant for make -j. Each run's
# record goes to tests/cases with a header naming its command and commit.
AGREEMENT_AIMS := 65 80 95

agreement-records: $(AGREEMENT_AIMS:%=agreement_%)

$(AGREEMENT_AIMS:%=agreement_%): agreement_%: build
	mkdir -p $(BUILD)/agreement
	WOLTILE_LOOP_START_PS=$* $(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/agreement/$* \
	    > $(BUILD)/agreement/$*.out 2>&1
	tclsh tests/record_loop.tcl $(BUILD)/agreement/$*/spec/loop/tt/loop_record.tcl tests/cases/loop_record_$*.tcl \
	    "WOLTILE_LOOP_START_PS=$* signoff sim signoff/woltile.toml loop --corner tt"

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

# ------------------------------------------------------------------------------
# Injected noise check of the jitter budget, outside CI
# ------------------------------------------------------------------------------
# The ring of the run that make budget left in $(JITTER_RUN) with a white
# current into ring2, 180 periods a seed at about seven CPU minutes each. The
# accumulated timing error must give the budget's h2 within 0.5 dB.

CHECK_SEEDS := 1 2 3
CHECK_RUNS  := $(foreach seed,$(CHECK_SEEDS),jitter-check-$(seed))

.PHONY: jitter-check $(CHECK_RUNS)

jitter-check: $(CHECK_RUNS)
	python3 -m budget.noise_check $(foreach run,$(CHECK_RUNS),$(BUILD)/jitter_check/$(run)/spec/jitter/tt/jitter_check.txt)

$(CHECK_RUNS): build
	mkdir -p $(BUILD)/jitter_check
	WOLTILE_JITTER_CHECK=$(abspath $(JITTER_RUN))/spec/jitter/tt/jitter_run.txt WOLTILE_JITTER_SEED=$(lastword $(subst -, ,$@)) \
	    $(SIGNOFF) sim $(CONFIG) jitter --corner tt --out $(BUILD)/jitter_check/$@ > $(BUILD)/jitter_check/$@.out 2>&1 || true

# The same with the white noise of every device of one group (ring or band),
# each device driving the held nodes it reaches; each group's measured h2
# must agree with the budget's within 0.5 dB.
CHECK_GROUPS     := ring band
GROUP_CHECK_RUNS := $(foreach group,$(CHECK_GROUPS),$(foreach seed,$(CHECK_SEEDS),group-$(group)-$(seed)))

.PHONY: jitter-group-check $(GROUP_CHECK_RUNS)

jitter-group-check: $(GROUP_CHECK_RUNS)
	python3 -m budget.noise_check $(foreach run,$(GROUP_CHECK_RUNS),$(BUILD)/jitter_check/$(run)/spec/jitter/tt/jitter_check.txt)

$(GROUP_CHECK_RUNS): build
	mkdir -p $(BUILD)/jitter_check
	WOLTILE_JITTER_CHECK=$(abspath $(JITTER_RUN))/spec/jitter/tt/jitter_run.txt \
	    WOLTILE_JITTER_GROUP=$(word 2,$(subst -, ,$@)) WOLTILE_JITTER_SEED=$(lastword $(subst -, ,$@)) \
	    $(SIGNOFF) sim $(CONFIG) jitter --corner tt --out $(BUILD)/jitter_check/$@ > $(BUILD)/jitter_check/$@.out 2>&1 || true

# ------------------------------------------------------------------------------
# Wire-load study, outside CI
# ------------------------------------------------------------------------------
# Every block bench at every corner and the loop at tt, each at the nominal
# and at twice the nominal wire load, meant for make -j3. Each run keeps the
# commit it ran on beside its folder, and a run that fails still leaves its
# log for doc/wire_study.rst.

WIRE_BENCHES := dco divider clock_buffer tdc
WIRE_CORNERS := tt ss ff
WIRE_LOADS   := 0.15 0.3
WIRE_RUNS    := $(foreach b,$(WIRE_BENCHES),$(foreach c,$(WIRE_CORNERS),$(foreach w,$(WIRE_LOADS),wire-$(b)-$(c)-$(w)))) \
                $(foreach w,$(WIRE_LOADS),wire-loop-tt-$(w))

.PHONY: $(WIRE_RUNS)

wire-study: $(WIRE_RUNS)
	$(MAKE) wire-study-table

wire-study-table:
	tclsh doc/wire_study_table.tcl $(BUILD)/wire_study doc/wire_study.rst $(WIRE_RUNS)

$(WIRE_RUNS): build
	mkdir -p $(BUILD)/wire_study
	git rev-parse --short HEAD > $(BUILD)/wire_study/$@.commit
	$(SIGNOFF) sim $(CONFIG) $(word 2,$(subst -, ,$@)) --corner $(word 3,$(subst -, ,$@)) \
	    --at wire_cap=$(word 4,$(subst -, ,$@))e-15 -j 1 --out $(BUILD)/wire_study/$@ > $(BUILD)/wire_study/$@.out 2>&1 || true

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------
# The shortest bench of each block where the specified ranges cross: slow and
# cold, fast and hot at low supply, and the passives of one corner against the
# transistors of the other.

CROSSING_BENCHES := dco tdc divider clock_buffer
CROSSING_CASES   := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSING_RUNS    := $(foreach c,$(CROSSING_CASES),$(foreach b,$(CROSSING_BENCHES),crossing-$(c)-$(b)))

crossing_slow_cold          := --corner ss --at temp=0 --at vdd=0.665
crossing_fast_hot_low       := --corner ff --at temp=105 --at vdd=0.665
crossing_slow_fast_passives := --corner ss --at res_scale=0.8 --at cap_scale=0.8
crossing_fast_slow_passives := --corner ff --at res_scale=1.2 --at cap_scale=1.2

.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	$(MAKE) crossings-table

crossings-table:
	tclsh doc/crossings_table.tcl $(BUILD)/crossings doc/crossings.rst $(CROSSING_RUNS)

$(CROSSING_RUNS): build
	mkdir -p $(BUILD)/crossings
	git rev-parse --short HEAD > $(BUILD)/crossings/$@.commit
	$(SIGNOFF) sim $(CONFIG) $(word 3,$(subst -, ,$@)) $(crossing_$(word 2,$(subst -, ,$@))) \
	    -j 1 --out $(BUILD)/crossings/$@ > $(BUILD)/crossings/$@.out 2>&1 || true

benches: build
	for bench in dco tdc divider clock_buffer; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Datasheet plots and area
# ------------------------------------------------------------------------------
# The plots read runs left in build/ or the folder given in LOOP_RUN, and each
# label names its run. Commit first, so that the label names the commit.

TUNING_CORNERS := tt ss ff
TUNING_RUNS    := $(foreach c,$(TUNING_CORNERS),tuning-$(c))
LOOP_RUN       ?= $(BUILD)/signoff/woltile/spec/loop/tt
LOOP_LABEL     ?= signoff run $(CONFIG), tt, commit $$(git rev-parse --short HEAD)

.PHONY: tuning tuning-plot phase-step-plot lock-plot area $(TUNING_RUNS)

# dco bench at each corner, both temperatures, meant for make -j3
tuning: $(TUNING_RUNS)

$(TUNING_RUNS): tuning-%: build
	mkdir -p $(BUILD)/tuning
	git rev-parse --short HEAD > $(BUILD)/tuning/$*.commit
	$(SIGNOFF) sim $(CONFIG) dco --corner $* -j 1 --out $(BUILD)/tuning/$* > $(BUILD)/tuning/$*.out 2>&1

tuning-plot:
	python3 doc/plots/plot_tuning.py doc/tuning_curves.png \
	    "DCO tuning, signoff sim $(CONFIG) dco --corner tt, ss, ff, commit $$(cat $(BUILD)/tuning/tt.commit)" \
	    $(foreach c,$(TUNING_CORNERS),$(c)=$(BUILD)/tuning/$(c))

phase-step-plot:
	python3 doc/plots/plot_phase_step.py $(LOOP_RUN)/loop_trace.csv $(LOOP_RUN)/model_trace.csv \
	    $(LOOP_RUN)/command.log doc/phase_step.png "phase step at N = 15, $(LOOP_LABEL)"

lock-plot:
	python3 doc/plots/plot_lock.py $(LOOP_RUN)/loop_trace.csv doc/lock_transient.png \
	    "transistor loop at N = 15, $(LOOP_LABEL)"

area:
	mkdir -p $(BUILD)/area
	tclsh doc/area_table.tcl doc/area.rst $(BUILD)/area

# ------------------------------------------------------------------------------
# Routed logic and results table
# ------------------------------------------------------------------------------
# The flow bench outside sign-off, in build/flow, and the picture of its
# routed block. The results table reads a whole sign-off run folder.

FLOW_RUN    := $(BUILD)/flow
SIGNOFF_RUN ?= $(BUILD)/signoff/woltile
RUN_LABEL   ?= signoff run $(CONFIG), commit $$(git rev-parse --short HEAD)

flow:
	mkdir -p $(FLOW_RUN)
	git rev-parse --short HEAD > $(FLOW_RUN).commit
	tclsh flow/flow.tcl $(FLOW_RUN)

routed-plot:
	python3 doc/plots/plot_routed.py $(FLOW_RUN)/orfs/reports/asap7/woltile_ctrl/base doc/routed_logic.png \
	    "make flow, commit $$(cat $(FLOW_RUN).commit)"

results-table:
	tclsh doc/results_table.tcl $(SIGNOFF_RUN) "$(RUN_LABEL)" doc/results_table.rst

# CPU of every bench and fault of a sign-off run against doc/cpu_budget.txt.
# A problem listed in signoff/pending is printed and does not fail.
cpu-table:
	tclsh doc/cpu_table.tcl $(SIGNOFF_RUN) signoff/pending
