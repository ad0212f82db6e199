# ============================================================================
# Makefile -- henspan build, benches and tests
# ============================================================================

PDK_ROOT   ?= /opt/pdk
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON     ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES    := whole sp pa trim stab logic
DESIGN     := rf_sp rf_pa rf_kick rf_rep pa_onet_eff bias_zout bias_trim dac_codes cmp_trip
CORNERS    := tt,slow_cold,slow_hot,fast_cold,fast_hot
BUILD      := build/logic

.PHONY: all logic test unit signoff typical design clean

all: logic

# ---- trim logic ------------------------------------------------------------
logic: $(BUILD)/trim_ctrl.vvp $(BUILD)/trim_logic_gates.sp

$(BUILD)/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

$(BUILD)/trim_ctrl.json: rtl/trim_ctrl.sv logic/synth.tcl
	@mkdir -p $(BUILD)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l $(BUILD)/synth.log -c logic/synth.tcl

$(BUILD)/trim_logic_gates.sp: $(BUILD)/trim_ctrl.json ip/trim_logic.sp logic/gates_to_spice.py
	$(PYTHON) logic/gates_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice ip/trim_logic.sp $@

# ---- tests -----------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: logic
	@echo "---- signoff/pending: open items, each with its reason ----"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ---- the benches at the typical corner --------------------------------------
typical: logic
	@for bench in $(BENCHES); do signoff sim signoff/henspan.toml $$bench --corner tt || exit 1; done

# ---- block design benches, five corners, results in build/design -----------
design:
	signoff sim benches/design/design.toml $(DESIGN) --corner $(CORNERS) --out build/signoff/design

clean:
	rm -rf build
