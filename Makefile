# ==============================================================================
# Makefile  build, tests and benches of woltile
# ==============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/woltile.toml
CORNER   ?= tt
BUILD    := build
RTL      := $(wildcard rtl/*.sv)
BEHAV_VA := $(wildcard model/behavioural/*.va)
export TMPDIR := /tmp

.PHONY: all build test test-tcl test-rtl loop benches signoff cycle-time clean

all: build

# ------------------------------------------------------------------------------
# Build from source
# ------------------------------------------------------------------------------

build: $(BUILD)/woltile_cosim.vvp $(BUILD)/woltile_ctrl_tb.vvp \
       $(patsubst model/behavioural/%.va,$(BUILD)/behavioural/%.osdi,$(BEHAV_VA))

$(BUILD)/woltile_cosim.vvp: $(RTL) model/woltile_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s woltile_cosim $(RTL) model/woltile_cosim.sv

$(BUILD)/woltile_ctrl_tb.vvp: $(RTL) $(wildcard tb/*.sv)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s woltile_ctrl_tb $(RTL) tb/woltile_ctrl_tb.sv

$(BUILD)/behavioural/%.osdi: model/behavioural/%.va
	mkdir -p $(BUILD)/behavioural
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-tcl test-rtl

test-tcl:
	tclsh tests/all.tcl

test-rtl: $(BUILD)/woltile_ctrl_tb.vvp
	vvp -n $(BUILD)/woltile_ctrl_tb.vvp | tee $(BUILD)/woltile_ctrl_tb.log
	grep -q '^[0-9]* passed, 0 failed' $(BUILD)/woltile_ctrl_tb.log

# ------------------------------------------------------------------------------
# Benches through sign-off
# ------------------------------------------------------------------------------

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

benches: build
	for bench in dco tdc divider clock_buffer; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)
