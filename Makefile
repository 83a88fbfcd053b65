PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
MODELS := tt ss ff tt_mm ss_mm ff_mm
CORNER ?= tt
CONFIG := signoff/sieve_lock.toml
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE_CELLS := core compressor integ_lossy integ_lossless expander

.PHONY: all models model rtl layout layout-png flow plots records tune crossings test test-own test-rtl test-measure signoff review sweeps mismatch-corners mismatch-slow mismatch-fast clean

all: models rtl model

models: $(MODELS:%=build/models/%.spice)

build/models/%.spice:
	@mkdir -p $(@D)
	echo ".lib $(KIT_LIB) $*" > $@

model: build/model/sieve_lock.osdi

build/model/sieve_lock.osdi: model/sieve_lock.va
	@mkdir -p $(@D)
	openvaf $< -o $@

rtl: build/rtl/cal_ctrl_cosim

build/rtl/cal_ctrl_cosim: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# drawn core: gds and mag in build/layout, with the schematic that lvs compares it to,
# and the extracted netlist with its parallel fingers merged, which every bench simulates
layout: build/layout/core.gds build/layout/core_schematic.spice build/layout/core_merged.spice

build/layout/core.gds: layout/core.tcl layout/geometry.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; false)
	@grep "core size" build/layout/magic.log

# the cells' estimated wire loads are left out, since the extraction holds the drawn ones
build/layout/core_schematic.spice: $(CORE_CELLS:%=cells/%.spice)
	@mkdir -p $(@D)
	sed '/^cw[0-9]* /d' $^ > $@

# the extraction is taken with the configuration's extracted key cleared, so that magic writes it
build/layout/core_merged.spice: build/layout/core.gds build/layout/core_schematic.spice layout/merge_fingers.tcl
	signoff extract signoff/core.toml core -D merged= -j 1 --out build/layout/extract --to build/layout/magic
	tclsh layout/merge_fingers.tcl build/layout/magic/core.spice $@

# the calibration logic through the kit's stock OpenROAD flow, timed at slow and fast
flow:
	tclsh benches/flow.tcl build/flow

# the datasheet's curves, at the codes of the sign-off run in SIGNOFF_RUN
SIGNOFF_RUN ?= build/signoff/sieve_lock
plots: all layout
	tclsh benches/plots/plots.tcl $(SIGNOFF_RUN)

# outside ci: records from the model, with the parameters of the model bench at typical
records: all layout
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/records/bench
	tclsh model/records.tcl build/records/bench/spec/model/tt/sieve_lock.params

layout-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/picture.py

# calibration at one of the specification's corners, passives included: code, f0, q and gain
tune: all layout
	signoff sim $(CONFIG) tune --corner $(CORNER) --samples 0 -j 1 --out build/tune/$(CORNER)

test: all test-own signoff
	@echo "signoff/pending:"
	@cat signoff/pending

test-own: test-measure test-rtl

test-measure: model
	tclsh tests/measure/run.tcl
	tclsh tests/measure/model.tcl
	tclsh tests/measure/logic.tcl
	tclsh tests/measure/flow.tcl

test-rtl: rtl
	PDK_ROOT=$(PDK_ROOT) tclsh tests/rtl/run.tcl

# a failed run repeats its missed items (the open ones left out) at the end of the log
signoff: all layout
	signoff run signoff/core.toml
	@mkdir -p build
	signoff run $(CONFIG) > build/signoff_run.log 2>&1; status=$$?; cat build/signoff_run.log; \
	if [ $$status -ne 0 ]; then echo "missed items:"; grep -E '^ +(fail|error) ' build/signoff_run.log | grep -v '\[open:'; fi; \
	exit $$status

review: all
	tclsh benches/blocks/review.tcl

# outside ci: the whole circuit at the sign-off's corners and the crossings of the supply,
# temperature and passive ranges, judged by the rows of its own configuration
crossings: all layout
	@mkdir -p build
	signoff run benches/crossings/filter_crossings.toml -j $(JOBS) > build/crossings.txt 2>&1; \
	status=$$?; cat build/crossings.txt; exit $$status

# outside ci: mismatch at the slow and fast corners, each in its own run folder
# (make -j2 mismatch-corners JOBS=4 runs both corners at once on 8 cores)
JOBS ?= 8
mismatch-corners: mismatch-slow mismatch-fast

mismatch-slow mismatch-fast: mismatch-%: all layout
	signoff sim $(CONFIG) tune --corner $* --samples 20 -j $(JOBS) --out build/mismatch/$* > build/mismatch_$*.txt 2>&1; \
	status=$$?; cat build/mismatch_$*.txt; exit $$status

clean:
	rm -rf build
