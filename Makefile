# ============================================================================
# Makefile -- henspan build, benches and tests
# ============================================================================

PDK_ROOT   ?= /opt/pdk
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
HOST_PY    := $(shell command -v python3)
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
PACKAGES   := $(VENV)/requirements.txt
CONFIGS    := $(filter-out %.limits.toml %.cells.toml %.corners.toml,$(wildcard signoff/*.toml))
TOGETHER   := signoff/crossings.toml signoff/henspan.toml
BENCHES    := whole sp pa trim stab model logic
DESIGN     := rf_sp rf_pa rf_kick rf_rep pa_onet_eff bias_zout bias_trim dac_codes dac_mono cmp_trip
SHORTEST   := rf_sp pa_onet_eff bias_zout dac_codes cmp_trip
CORNERS    := tt,slow_cold,slow_hot,fast_cold,fast_hot
BUILD      := build/logic
JOBS       ?= 2
PYTHON_EXE ?= $(HOST_PY)
DRAWN      := pa_bias pa_dac pa_out

.PHONY: all venv logic layout merged snapshot test unit signoff typical touchstone design design-crossings trim-iref psat-settle clean

all: logic layout merged

# ---- Python packages -----------------------------------------------------------
# The venv's bin leads PATH in every recipe, so that the bench commands that
# signoff starts (python3 -m henspan...) find the packages too. Its copy of
# requirements.txt marks it installed and renews it when the list changes.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(HOST_PY) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# ---- trim logic ------------------------------------------------------------
logic: $(BUILD)/trim_ctrl.vvp $(BUILD)/trim_logic_gates.sp $(BUILD)/trim_ctrl_gates.v

$(BUILD)/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# one yosys run writes both: the JSON for SPICE, the gate netlist for the logic bench
$(BUILD)/trim_ctrl.json $(BUILD)/trim_ctrl_gates.v &: rtl/trim_ctrl.sv logic/synth.tcl
	@mkdir -p $(BUILD)
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l $(BUILD)/synth.log -c logic/synth.tcl

$(BUILD)/trim_logic_gates.sp: $(BUILD)/trim_ctrl.json ip/trim_logic.sp logic/gates_to_spice.py | $(PACKAGES)
	$(PYTHON) logic/gates_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice ip/trim_logic.sp $@

# ---- drawn blocks, klayout.db and the kit's PCells ---------------------------
layout: $(DRAWN:%=build/gds/%.gds)

# The kit's PCell library renames files of its own while it loads, so two
# layout scripts started together under make -j break each other: flock keeps
# them one at a time.
build/gds/%.gds: layout/draw.py layout/kit.py layout/%.py
	@mkdir -p build/gds
	flock build/gds/.lock $(PYTHON_EXE) layout/draw.py $* $@

# Magic extracts every finger as a device. The netlists that the benches
# simulate have parallel fingers merged, which keeps the trim and power runs
# near their schematic run time. signoff extract stops on an LVS mismatch.
merged: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds layout/merge_fingers.py | $(PACKAGES)
	@mkdir -p build/merged
	signoff extract -D merged= --out build/signoff/extract-$* signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Picture of the drawn core for the documents, pa_out above pa_bias and pa_dac.
snapshot: layout
	$(PYTHON_EXE) layout/snapshot.py build/gds doc/henspan_core.png

# ---- tests -----------------------------------------------------------------
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# crossings.toml and henspan.toml run side by side, because the crossings'
# longest run (stab with slow transistors and fast passives, near 10 minutes)
# would otherwise leave seven cores idle. Their output is printed once both
# have ended. The drawn blocks' configurations follow, one at a time.
signoff: venv logic layout merged
	@echo "---- signoff/pending: open items, each with its reason ----"; cat signoff/pending
	@mkdir -p build/signoff; pids=""; \
	for config in $(TOGETHER); do \
		signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(TOGETHER); do cat build/signoff/$$(basename $$config .toml).log; done; \
	[ $$status = 0 ]
	@for config in $(filter-out $(TOGETHER),$(CONFIGS)); do signoff run $$config || exit 1; done

# ---- the benches at the typical corner --------------------------------------
typical: venv logic layout merged
	signoff sim signoff/henspan.toml $(BENCHES) --corner tt

# ---- Touchstone files of the macro at the five corners ----------------------
# signoff sim exits 1 on a missed row as well as on a failed run, and 2 on a
# configuration that it cannot read. A failed run leaves its rows "not
# measured" in spec/table.md, which stops the target, while a missed row alone
# does not. The script then stops on any corner that left no sp_portK.txt.
touchstone: venv logic layout merged
	@status=0; table=build/signoff/touchstone/spec/table.md; \
	signoff sim signoff/henspan.toml sp --corner $(CORNERS) -j $(JOBS) --out build/signoff/touchstone \
		|| status=$$?; \
	if [ $$status -gt 1 ] || [ ! -f $$table ] || grep -q "not measured" $$table; then \
		echo "touchstone: the sp bench failed (signoff sim exit $$status), see build/signoff/touchstone"; exit 1; \
	fi
	$(PYTHON) -m henspan.touchstone build/signoff/touchstone build/touchstone

# ---- block design benches, five corners, results in build/design -----------
design: venv
	signoff sim benches/design/design.toml $(DESIGN) --corner $(CORNERS) --out build/signoff/design

# ---- each block's shortest bench at the four crossings ----------------------
design-crossings: venv
	signoff sim benches/design/crossings.toml $(SHORTEST) -j $(JOBS) --out build/signoff/design-crossings

# ---- trim with the host reference 5% low and high, outside CI -------------------
# Twenty samples at each corner and IREF, results in build/signoff/trim-iref.
trim-iref: venv logic
	signoff sim signoff/henspan.toml trim --corner slow_cold,fast_hot --at i_ref=47.5u,52.5u \
		-j $(JOBS) --out build/signoff/trim-iref

# ---- Psat after the output array heats, outside CI -----------------------------
# The top power step held for 25 ns, five thermal time constants of an output
# unit, at three corners; results in build/signoff/psat-settle.
psat-settle: venv logic layout merged
	signoff sim benches/design/settle.toml settle --corner tt,slow_hot,fast_cold -j $(JOBS) \
		--out build/signoff/psat-settle

clean:
	rm -rf build
