# ============================================================================
# Makefile  Costif build, tests and sign-off
# ============================================================================

BUILD    := build
IVERILOG := iverilog -g2012
VVP      := vvp -n
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all logic logic-bench flow flow-settings test signoff plots model-plots crossing target-sweep thd-floor settling timer-mismatch layout layout-picture clean

all: logic

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------
# The co-simulation image holds the logic and its one-vector wrapper. The
# testbench runs the logic around the timer's real-number model.

logic: $(BUILD)/costif_cal_cosim.vvp $(BUILD)/costif_cal_tb.vvp $(BUILD)/costif_model.vvp

$(BUILD)/costif_cal_cosim.vvp: rtl/costif_cal.sv benches/costif_cal_cosim.sv | $(BUILD)
	$(IVERILOG) -o $@ -s costif_cal_cosim $^

$(BUILD)/costif_cal_tb.vvp: rtl/costif_cal.sv model/costif_timer.sv benches/costif_cal_tb.sv | $(BUILD)
	$(IVERILOG) -o $@ -s costif_cal_tb $^

$(BUILD)/costif_model.vvp: rtl/costif_cal.sv model/costif_timer.sv model/costif_filter.sv model/costif_model.sv | $(BUILD)
	$(IVERILOG) -o $@ -s costif_model $^

logic-bench: $(BUILD)/costif_cal_tb.vvp
	$(VVP) $<

# ----------------------------------------------------------------------------
# Calibration logic through the stock sky130hd flow
# ----------------------------------------------------------------------------
# Both paths are absolute, because make -C changes folder. The stock flow
# does not see a changed hook or setting, so a changed input starts it afresh.

FLOW_MAKE   := $(MAKE) -C /opt/orfs/flow DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(BUILD)/flow
FLOW_INPUTS := rtl/costif_cal.sv flow/config.mk flow/costif_cal.sdc flow/post_cts.tcl

flow: $(BUILD)/flow/inputs
	$(FLOW_MAKE)

$(BUILD)/flow/inputs: $(FLOW_INPUTS)
	rm -rf $(BUILD)/flow
	mkdir -p $(BUILD)/flow
	touch $@

# The flow's corners and folders, for the flow bench
flow-settings:
	@$(FLOW_MAKE) -s --no-print-directory print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic layout
	python3 -m pytest -q tests
	signoff run signoff/timer_core.toml -j 8
	signoff run signoff/bank_pair.toml -j 8
	signoff run signoff/costif.toml -j 8

signoff: logic layout
	signoff run signoff/timer_core.toml -j 8
	signoff run signoff/bank_pair.toml -j 8
	signoff run signoff/costif.toml -j 8

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Plots, from finished cal runs (needs matplotlib)
# ----------------------------------------------------------------------------
# RUN may name several run folders, as long as each corner's cal folder lies
# in exactly one of them. The Chebyshev comparison takes the crossings' cal
# folders too, from CROSSING_RUN.
RUN ?= build/signoff/costif
CROSSING_RUN ?= build/crossing

plots:
	python3 -m measure.plot_response $(RUN) doc/plots/response.png
	python3 -m measure.plot_calibration $(RUN) doc/plots/calibration.png
	python3 -m measure.plot_chebyshev $(RUN) $(CROSSING_RUN) doc/plots/chebyshev.png
	python3 -m measure.plot_modes $(RUN) doc/plots/modes.png

# The yield histogram from a finished yield run, and the target sweep's plot
YIELD_RUN ?= build/signoff/costif/spec/yield/tt
SWEEP_RUN ?= build/target_sweep/spec/target_sweep

model-plots:
	python3 -m measure.plot_model $(YIELD_RUN) $(SWEEP_RUN) doc/plots/yield.png doc/plots/target_sweep.png

# ----------------------------------------------------------------------------
# Target sweep through the model, outside CI
# ----------------------------------------------------------------------------
# Targets 60 to 100 at the three corners, after the model bench's block runs.
target-sweep: logic layout
	signoff sim benches/target_sweep.toml target_sweep --samples 0 --out $(BUILD)/target_sweep -j 3

# ----------------------------------------------------------------------------
# Crossing runs, outside CI
# ----------------------------------------------------------------------------
crossing: logic layout
	signoff sim benches/crossing.toml cal --samples 0 --out $(BUILD)/crossing -j 4
	for bench in ota ota_unity comparator bank_pair array_match filter branch startup timer stability; do \
	  signoff sim benches/crossing.toml $$bench --samples 0 --out $(BUILD)/crossing_$$bench -j 4 || exit 1; \
	done

# ----------------------------------------------------------------------------
# Floor of the THD chain, outside CI
# ----------------------------------------------------------------------------
thd-floor:
	signoff sim benches/thd_floor.toml thd_floor --corner ss_1v70_m40c --out $(BUILD)/thd_floor

# ----------------------------------------------------------------------------
# Settling after a code or mode step, outside CI
# ----------------------------------------------------------------------------
settling: layout
	signoff sim benches/settling.toml settling_code --samples 0 --out $(BUILD)/settling_code -j 3
	signoff sim benches/settling.toml settling_mode --samples 0 --out $(BUILD)/settling_mode -j 3

# ----------------------------------------------------------------------------
# Timer core mismatch run, outside CI
# ----------------------------------------------------------------------------
# 100 fixed-seed samples at tt, then each sample's crossing against the OTA's
# held offset.
timer-mismatch: layout
	signoff sim signoff/costif.toml timer --corner tt --samples 100 --out $(BUILD)/timer_mismatch -j 4
	python3 -m measure.timer_mismatch $(BUILD)/timer_mismatch

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Both drawn blocks take their unit array from layout/unit_array.tcl. Magic
# waits for a console after a failed script, hence the empty input.

LAYOUTS := timer_core bank_pair

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/unit_array.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1
	test -s $@

# The PNG pictures in doc/plots are generated by layout/picture.py
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/timer_core.gds doc/plots/timer_core_layout.png
	$(PYTHON_EXE) layout/picture.py $(BUILD)/layout/bank_pair.gds doc/plots/bank_pair_layout.png 600
