# Mahos build and test

SHELL := /bin/bash
export TMPDIR := /tmp
TCLSH ?= tclsh
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/mahos.toml
CORE_CONFIG := signoff/mahos_core.toml

.PHONY: all synth synth-check logic logic-check layout flow model-params model-records coil-quality coil-pin datasheet unit test typical crossings clean

# Synthesis check, logic netlist and the whole circuit at typical
all: synth-check logic-check
	$(SIGNOFF) sim $(CONFIG) carrier --corner typical
	$(SIGNOFF) sim $(CONFIG) power --corner typical

# Full embedding synthesis: load-pull, Y-parameters, Pi solve and PSO
synth:
	$(TCLSH) synth/synth.tcl

# Re-solve the committed report and compare it with the netlists
synth-check:
	$(TCLSH) synth/check.tcl

# Control logic to a kit-cell SPICE netlist
logic:
	$(TCLSH) rtl/netlist.tcl spice/mahos_ctrl.spice

# Rebuild the logic netlist and fail when it differs from the committed one
logic-check:
	mkdir -p build/logic
	$(TCLSH) rtl/netlist.tcl build/logic/mahos_ctrl.spice
	cmp spice/mahos_ctrl.spice build/logic/mahos_ctrl.spice

# Drawn core: GDS, merged extraction and the layout picture
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && MAHOS_GDS=mahos_core.gds $(MAGIC) ../../layout/mahos_core.tcl
	cd build/layout && $(MAGIC) ../../layout/extract.tcl mahos_core.gds mahos_core.spice
	$(PYTHON_EXE) layout/plot.py build/layout/mahos_core.gds doc/mahos_core_layout.png

# Control logic through the stock OpenROAD flow, rerun when the RTL or flow/ changes
FLOW_STAMP := build/flow/flow.stamp
flow: $(FLOW_STAMP)
$(FLOW_STAMP): rtl/mahos_ctrl.sv $(wildcard flow/*)
	$(TCLSH) flow/run.tcl

# The model's parameter file of every corner, from the model bench's runs of
# the extracted core (needs build/layout from make layout)
MODEL_CORNERS := typical slow_hot slow_cold fast_cold
model-params:
	$(SIGNOFF) sim $(CONFIG) model
	for corner in $(MODEL_CORNERS); do \
		cp build/signoff/mahos.sim.model/spec/model/$$corner/params.txt model/params/$$corner.txt || exit 1; \
	done

# Long runs of the real-number model outside CI: the OOK pattern on the
# typical parameters and the model bench at typical over the supply range,
# written to doc/model_records.md. The sweep empties the run folder that
# model-params copies from, so the two must not run at the same time.
RECORD_SUPPLIES := 1.62,1.71,1.8,1.89,1.98
model-records:
	mkdir -p build/records
	touch build/records/sweep.stamp
	status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner typical --at vdd=$(RECORD_SUPPLIES) || status=$$?; \
	$(TCLSH) model/records.tcl -params model/params/typical.txt -supplies $(RECORD_SUPPLIES) \
		-sweep-status $$status -stamp build/records/sweep.stamp

# The power bench over the coil's Q at slow_hot and over capacitance added
# at the coil pin at slow_cold, outside CI, two runs at a time; each writes
# its record under doc/ (needs build/layout from make layout)
COIL_QUALITIES := 7.5,8.5,10,12
coil-quality:
	$(TCLSH) bench/coil_sweep.tcl stamp build/coil_quality.stamp
	status=0; \
	$(SIGNOFF) sim $(CONFIG) power --corner slow_hot --at qcoil=$(COIL_QUALITIES) -j 2 --out build/coil_quality || status=$$?; \
	$(TCLSH) bench/coil_sweep.tcl quality build/coil_quality doc/coil_quality.md $(COIL_QUALITIES) $$status build/coil_quality.stamp

COIL_PIN_ADDED := 0,50f,100f,150f
coil-pin:
	$(TCLSH) bench/coil_sweep.tcl stamp build/coil_pin.stamp
	status=0; \
	$(SIGNOFF) sim $(CONFIG) power --corner slow_cold --at coil_pin_added=$(COIL_PIN_ADDED) -j 2 --out build/coil_pin || status=$$?; \
	$(TCLSH) bench/coil_sweep.tcl pin build/coil_pin doc/coil_pin.md $(COIL_PIN_ADDED) $$status build/coil_pin.stamp

# Datasheet tables and plots from a signoff run, outside CI. The run's date
# and commit come from RUN_DATE and RUN_COMMIT, or from MAHOS_RUN_DATE and
# MAHOS_RUN_COMMIT in the environment.
DATASHEET_PYTHON ?= /usr/bin/python3
RUN_DIR ?= build/signoff/mahos
CORE_RUN_DIR ?= build/signoff/mahos_core
RUN_DATE ?= $(MAHOS_RUN_DATE)
RUN_COMMIT ?= $(MAHOS_RUN_COMMIT)
datasheet:
	$(DATASHEET_PYTHON) doc/datasheet.py $(RUN_DIR) $(CORE_RUN_DIR) --date "$(RUN_DATE)" --commit "$(RUN_COMMIT)"

unit:
	$(TCLSH) tests/all.tcl

# Continuous integration: everything from source, the tests, then sign-off
# of the drawn core and of the whole
test: synth-check logic-check unit layout flow
	status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI. Two benches run at a time; one bench's corners run in turn,
# because a second sim of a bench empties its run folder.
CROSSINGS := slow_cold_rc_typical fast_hot_low_supply slow_hot_rc_low fast_cold_rc_high
CROSSING_BENCHES := power startup detector yield detector_quiet loopgain
crossings:
	mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P 2 -I{} sh -c \
		'status=0; for corner in $(CROSSINGS); do \
			$(SIGNOFF) sim bench/crossings.toml {} --corner $$corner --samples 0 \
				> build/crossings/{}.$$corner.log 2>&1 || status=1; \
			echo "== {} at $$corner"; cat build/crossings/{}.$$corner.log; \
		done; exit $$status'

clean:
	rm -rf build
