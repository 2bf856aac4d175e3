# ============================================================================
# Makefile  Costif build, tests and sign-off
# ============================================================================

BUILD    := build
IVERILOG := iverilog -g2012
VVP      := vvp -n
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all logic logic-bench test signoff plots crossing thd-floor timer-mismatch layout layout-picture clean

all: logic

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------
# The co-simulation image holds the logic and its one-vector wrapper.

logic: $(BUILD)/costif_cal_cosim.vvp $(BUILD)/costif_cal_tb.vvp

$(BUILD)/costif_cal_cosim.vvp: rtl/costif_cal.sv benches/costif_cal_cosim.sv | $(BUILD)
	$(IVERILOG) -o $@ -s costif_cal_cosim $^

$(BUILD)/costif_cal_tb.vvp: rtl/costif_cal.sv benches/costif_cal_tb.sv | $(BUILD)
	$(IVERILOG) -o $@ -s costif_cal_tb $^

logic-bench: $(BUILD)/costif_cal_tb.vvp
	$(VVP) $<

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic layout
	python3 -m pytest -q tests
	signoff run signoff/timer_core.toml -j 8
	signoff run signoff/costif.toml -j 8

signoff: logic layout
	signoff run signoff/timer_core.toml -j 8
	signoff run signoff/costif.toml -j 8

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Plots, from a finished sign-off run (needs matplotlib)
# ----------------------------------------------------------------------------
RUN ?= build/signoff/costif

plots:
	python3 -m measure.plot_response $(RUN) doc/plots/response.png

# ----------------------------------------------------------------------------
# Crossing runs, outside CI
# ----------------------------------------------------------------------------
crossing: logic layout
	signoff sim benches/crossing.toml cal --samples 0 --out $(BUILD)/crossing -j 4
	for bench in ota ota_unity comparator bank filter startup timer stability; do \
	  signoff sim benches/crossing.toml $$bench --samples 0 --out $(BUILD)/crossing_$$bench -j 4 || exit 1; \
	done

# ----------------------------------------------------------------------------
# Floor of the THD chain, outside CI
# ----------------------------------------------------------------------------
thd-floor:
	signoff sim benches/thd_floor.toml thd_floor --corner ss_1v70_m40c --out $(BUILD)/thd_floor

# ----------------------------------------------------------------------------
# Timer core mismatch run, outside CI
# ----------------------------------------------------------------------------
# 100 fixed-seed samples at tt, then each sample's crossing against the OTA's
# held offset.
timer-mismatch: layout
	signoff sim signoff/costif.toml timer --corner tt --samples 100 --out $(BUILD)/timer_mismatch -j 4
	python3 -m measure.timer_mismatch $(BUILD)/timer_mismatch

# ----------------------------------------------------------------------------
# Timer core layout
# ----------------------------------------------------------------------------
# Magic waits for a console after a failed script, hence the empty input.

layout: $(BUILD)/layout/timer_core.gds

$(BUILD)/layout/timer_core.gds: layout/timer_core.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) layout/timer_core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $@

layout-picture: $(BUILD)/layout/timer_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/plots/timer_core_layout.png
