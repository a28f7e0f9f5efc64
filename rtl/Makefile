# Calibration logic builds, run as make -C rtl TARGET from the project root

RTL_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT    := $(abspath $(RTL_DIR)/..)
BUILD   := $(ROOT)/build/rtl

.PHONY: vvp tb cosim clean

# d_cosim model for the rectifier benches
vvp: $(BUILD)/iroboost_cal.vvp

$(BUILD)/iroboost_cal.vvp: $(RTL_DIR)/iroboost_cal.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

tb:
	mkdir -p $(BUILD)/tb
	cd $(BUILD)/tb && bash $(RTL_DIR)/run_tb.sh

# The deck names the model by a path from the project root, so ngspice runs there
cosim: vvp
	mkdir -p $(BUILD)/cosim
	cd $(ROOT) && ngspice -b -o $(BUILD)/cosim/cosim_smoke.log rtl/cosim_smoke.sp
	grep -E '^(trim|done|strobe)' $(BUILD)/cosim/cosim_smoke.log

clean:
	rm -rf $(BUILD)
