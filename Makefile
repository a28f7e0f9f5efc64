# iroboost make targets, run from the project root

CONFIG  := signoff/iroboost.toml
CORNER  ?= tt
AMP     ?=
PYTHON  ?= python3
CORNERS := tt slow_cold fast_hot

ifneq ($(AMP),)
AT := --at vdd=$(AMP)
endif

.PHONY: all vvp typ startup corners rtl flow pytest signoff test clean

all: vvp

vvp:
	$(MAKE) -C rtl vvp

# whole rectifier at typical
typ: vvp
	mkdir -p build
	signoff sim $(CONFIG) rectifier --corner tt $(AT) > build/typ.log
	@grep -oE '(vrect|pce_pct|vcr_pct)=[^,]*' build/typ.log

# coil ramped from zero stored energy: reset release, calibration done, VRECT settled
startup: vvp
	mkdir -p build
	signoff sim $(CONFIG) rectifier --corner $(CORNER) $(AT) > build/startup.log
	@grep -oE '(release_us|vrect_release|done_us|cal_cycles|settle_us|settle_cycles|vrect_peak)=[^,]*' build/startup.log

# every corner, then five fixed-seed mismatch samples at typical
corners: vvp
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) rectifier --corner $$corner $(AT) || exit 1; \
	done
	signoff sim $(CONFIG) rectifier --corner tt --samples 5 $(AT)

rtl:
	$(MAKE) -C rtl tb

flow:
	bash flow/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: vvp
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs
test: signoff pytest

clean:
	rm -rf build
