PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
MODELS := tt ss ff tt_mm ss_mm ff_mm
CORNER ?= tt
CONFIG := signoff/sieve_lock.toml

.PHONY: all models rtl tune test test-own test-rtl test-measure signoff review sweeps mismatch-corners clean

all: models rtl

models: $(MODELS:%=build/models/%.spice)

build/models/%.spice:
	@mkdir -p $(@D)
	echo ".lib $(KIT_LIB) $*" > $@

rtl: build/rtl/cal_ctrl_cosim

build/rtl/cal_ctrl_cosim: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# calibration at one corner: code, f0, q and gain
tune: all
	CORNER=$(CORNER) tclsh benches/tune.tcl

test: all test-own signoff
	@echo "signoff/pending:"
	@cat signoff/pending

test-own: test-measure test-rtl

test-measure:
	tclsh tests/measure/run.tcl

test-rtl: rtl
	PDK_ROOT=$(PDK_ROOT) tclsh tests/rtl/run.tcl

signoff: all
	signoff run $(CONFIG)

review: all
	tclsh benches/blocks/review.tcl

# outside ci: mismatch at the slow and fast corners
mismatch-corners: all
	signoff sim $(CONFIG) tune --corner slow --samples 20 | tee build/mismatch_slow.txt
	signoff sim $(CONFIG) tune --corner fast --samples 20 | tee build/mismatch_fast.txt

clean:
	rm -rf build
