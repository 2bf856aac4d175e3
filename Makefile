# ============================================================================
# Makefile  Costif build, tests and sign-off
# ============================================================================

BUILD    := build
IVERILOG := iverilog -g2012
VVP      := vvp -n

.PHONY: all logic logic-bench test signoff plots crossing timer-mismatch clean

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

test: logic
	python3 -m pytest -q tests
	signoff run signoff/costif.toml -j 8

signoff: logic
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
crossing: logic
	signoff sim benches/crossing.toml cal --samples 0 --out $(BUILD)/crossing -j 4

# ----------------------------------------------------------------------------
# Timer core mismatch run, outside CI
# ----------------------------------------------------------------------------
# 100 fixed-seed samples at tt, then each sample's crossing against the OTA's
# held offset.
timer-mismatch:
	signoff sim signoff/costif.toml timer --corner tt --samples 100 --out $(BUILD)/timer_mismatch -j 4
	python3 -m measure.timer_mismatch $(BUILD)/timer_mismatch
