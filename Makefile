# iroboost make targets, run from the project root

CONFIG  := signoff/iroboost.toml
CORNER  ?= tt
AMP     ?=
PYTHON  ?= python3
CORNERS := tt slow_cold fast_hot

ifneq ($(AMP),)
AT := --at vdd=$(AMP)
endif

.PHONY: all vvp gds layout core typ code sweep stage hold startup corners rtl flow pytest signoff test clean

all: vvp

vvp:
	$(MAKE) -C rtl vvp

# The drawn core: core.gds, power_stage.gds and comparator.gds in
# build/layout. The rectifier benches simulate the power stage as extracted,
# with its fingers merged back into the schematic's devices.
LAYOUT_PYTHON := $(firstword $(wildcard build/venv/bin/python) $(PYTHON))
gds:
	$(LAYOUT_PYTHON) layout/core.py build/layout

layout: gds
	rm -rf build/extracted
	signoff extract signoff/core.toml power_stage --to build/extracted
	$(PYTHON) tools/merge_fingers.py build/extracted/power_stage.spice cells/power_stage.sp \
	    build/extracted/power_stage.merged.spice

# the core's DRC, LVS, extraction and its own row on the extracted netlist
core: layout
	signoff run signoff/core.toml

# ngspice in the HSPICE compatibility mode that signoff sim runs it in. The
# kit's multi-finger devices differ by a few percent between the modes, and
# the calibrated codes with them (design notes, reproducibility under signoff).
SPICE_MODE = printf 'set ngbehavior=hsa\n' > $(1)/.spiceinit
SPICE_RUN = SPICE_USERINIT_DIR=$(CURDIR)/$(1) ngspice -b

# the drawn power stage in place of its schematic, as signoff simulates it
DRAWN = s\#\.\./cells/power_stage\.sp\#$(CURDIR)/build/extracted/power_stage.merged.spice\#

# One run of the whole rectifier at tt, 1.0 V and 3 kOhm. It fails only when
# the run itself fails; the rows are judged by make test.
TYP := build/typ
typ: vvp layout
	rm -rf $(TYP) && mkdir -p $(TYP)
	$(call SPICE_MODE,$(TYP))
	sed -e '$(DRAWN)' -e 's#\.\./cells/#$(CURDIR)/cells/#' -e 's#\$$ROOT#$(CURDIR)#' benches/rectifier.sp > $(TYP)/rectifier.sp
	cd $(TYP) && $(call SPICE_RUN,$(TYP)) rectifier.sp > rectifier.log 2>&1
	$(PYTHON) benches/measure.py $(TYP) > $(TYP)/figures.txt
	@grep -E '^(vrect|pce_pct|vcr_pct) =' $(TYP)/figures.txt

# The core at one held trim code, at tt, with the start-up mode until 3 us.
CODE ?= 8
CODEDIR := build/code$(CODE)
code: layout
	rm -rf $(CODEDIR) && mkdir -p $(CODEDIR)
	sed -e '$(DRAWN)' -e 's#\.\./cells/#$(CURDIR)/cells/#' benches/fixed_code.sp > $(CODEDIR)/fixed_code.sp
	sed -i '/^\.control/i .param code=$(CODE)' $(CODEDIR)/fixed_code.sp
	$(call SPICE_MODE,$(CODEDIR))
	cd $(CODEDIR) && $(call SPICE_RUN,$(CODEDIR)) fixed_code.sp > fixed_code.log 2>&1
	@grep -E '^(vrect|pce_pct|qrev_pct|x_overshoot_v|vrf_min|iq_ua) =' $(CODEDIR)/fixed_code.log

# Codes 0 to 15 at tt (1.0 V), slow_cold (1.0 V) and fast_hot (1.1 V), through
# signoff sim on the fixed-code core, eight runs at a time. The tables, with
# the code where LATE flips and the code of least reverse charge, go to the
# terminal, the figures to build/sweep/fixed_code_sweep.csv and the plot to
# doc/fixed_code_sweep.png, which needs matplotlib from the project venv.
SWEEP_PYTHON := $(firstword $(wildcard build/venv/bin/python) $(PYTHON))
sweep:
	$(SWEEP_PYTHON) tools/fixed_code_sweep.py

# the power stage under ideal gate timing at every corner, 1.0 V
stage:
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) stage --corner $$corner --at vdd=1.0 || exit 1; \
	done

# The stage at fast_hot, 1.1 V and 6 kOhm with both gates held high for 10
# cycles from each HOLD_AT cycle. 150.45 falls between the pulses, and 150.24
# and 150.79 inside those of pumps 1 and 2; q1_hold, q2_hold and fwd_hold_ma
# in each log tell where a hold began.
HOLD_AT ?= 150.45 150.24 150.79
hold:
	for at in $(HOLD_AT); do \
	    signoff sim $(CONFIG) stage --corner fast_hot --at vdd=1.1 --at rload=6000 \
	        --at cycles=170 --at thold=$$($(PYTHON) -c "print($$at/13.56e6)") \
	        --out build/hold/$$at || exit 1; \
	done

# coil ramped from zero stored energy: reset release, calibration done, VRECT settled
startup: vvp
	mkdir -p build
	signoff sim $(CONFIG) rectifier --corner $(CORNER) $(AT) > build/startup.log
	@grep -oE '(release_us|vrect_release|done_us|cal_cycles|settle_us|settle_cycles|vrect_peak)=[^,]*' build/startup.log

# every corner, then five fixed-seed mismatch samples at typical
# signoff sim exits non-zero when a row misses, so the figures are read from
# each run's output, and only a run without them fails the target.
CORNERS_OUT := build/corners
corners: vvp
	rm -rf $(CORNERS_OUT) && mkdir -p $(CORNERS_OUT)
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) rectifier --corner $$corner --samples 0 $(AT) \
	        --out $(CORNERS_OUT)/$$corner > $(CORNERS_OUT)/$$corner.log 2>&1 || true; \
	done
	signoff sim $(CONFIG) rectifier --corner tt --samples 5 $(AT) \
	    --out $(CORNERS_OUT)/samples > $(CORNERS_OUT)/samples.log 2>&1 || true
	@for log in $(CORNERS_OUT)/*/spec/rectifier/*/post.log; do \
	    line=$$(grep -E '^(vrect|pce_pct|vcr_pct) =' $$log | awk '{printf "%s = %s  ", $$1, $$3}'); \
	    case "$$line" in *vcr_pct*) echo "$$(basename $$(dirname $$log)): $$line";; \
	        *) echo "$$log: no figures"; exit 1;; esac; \
	done

rtl:
	$(MAKE) -C rtl tb

flow:
	bash flow/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: vvp layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs
test: signoff pytest

clean:
	rm -rf build
