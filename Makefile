# Mahos build and test

SHELL := /bin/bash
export TMPDIR := /tmp
TCLSH ?= tclsh
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/mahos.toml
CORE_CONFIG := signoff/mahos_core.toml

.PHONY: banner-test all synth synth-check logic logic-check layout flow model-params model-records coil-quality coil-pin datasheet unit test typical crossings drive-margin feed-check well-junction well-stack reference-ends clean

# Synthesis check, logic netlist, the drawn core, then the whole circuit at typical
all: synth-check logic-check layout
	@echo "== make: carrier and power benches at typical, with iref at 100, 90 and 110 uA (about 10 minutes)"
	$(SIGNOFF) sim $(CONFIG) carrier --corner typical
	$(SIGNOFF) sim $(CONFIG) power --corner typical

# Full embedding synthesis: load-pull, Y-parameters, Pi solve and PSO
synth:
	@echo "== make synth: tclsh synth/synth.tcl (about 15 minutes on four ngspice processes)"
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

# Drawn core: GDS, merged extraction, feed and well estimates and the layout picture.
# Everything is built in a new folder that replaces LAYOUT_DIR only once
# every step has passed, so a failed run keeps the last good build.
LAYOUT_DIR ?= build/layout
LAYOUT_SCRIPT ?= layout/mahos_core.tcl
LAYOUT_PLOT ?= doc/mahos_core_layout.png
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/run.tcl)
LAYOUT := $(LAYOUT_DIR)/mahos_core.spice
layout: $(LAYOUT)
$(LAYOUT): $(LAYOUT_SCRIPT) layout/extract.tcl layout/run.tcl layout/plot.py
	@echo "== make layout: Magic draws and extracts mahos_core into $(LAYOUT_DIR) (about 1 minute)"
	@test -f $(MAGICRC) || { echo "layout: no Magic start-up file $(MAGICRC); PDK_ROOT ($(PDK_ROOT)) must hold the SKY130 kit" >&2; exit 1; }
	rm -rf $(LAYOUT_DIR).new
	mkdir -p $(LAYOUT_DIR).new
	cd $(LAYOUT_DIR).new && MAHOS_GDS=mahos_core.gds MAHOS_SCRIPT=$(abspath $(LAYOUT_SCRIPT)) $(MAGIC)
	@test -s $(LAYOUT_DIR).new/mahos_core.gds || { echo "layout: $(LAYOUT_SCRIPT) wrote no mahos_core.gds" >&2; exit 1; }
	@test -s $(LAYOUT_DIR).new/mahos_core.well || { echo "layout: $(LAYOUT_SCRIPT) wrote no mahos_core.well" >&2; exit 1; }
	cd $(LAYOUT_DIR).new && MAHOS_SCRIPT=$(abspath layout/extract.tcl) $(MAGIC) mahos_core.gds mahos_core.spice
	@grep -q '^\.subckt mahos_core ' $(LAYOUT_DIR).new/mahos_core.spice 2>/dev/null || { echo "layout: the extraction wrote no mahos_core subcircuit" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR).new/mahos_core.gds $(LAYOUT_PLOT)
	rm -rf $(LAYOUT_DIR)
	mv $(LAYOUT_DIR).new $(LAYOUT_DIR)

# Control logic through the stock OpenROAD flow, rerun when the RTL or flow/ changes
FLOW_STAMP := build/flow/flow.stamp
flow: $(FLOW_STAMP)
$(FLOW_STAMP): rtl/mahos_ctrl.sv $(wildcard flow/*)
	@echo "== make flow: tclsh flow/run.tcl, the stock OpenROAD flow on the control logic (about 3 minutes)"
	$(TCLSH) flow/run.tcl

# The model's parameter file of every corner, from the model bench's runs of
# the extracted core (needs build/layout from make layout)
MODEL_CORNERS := typical slow_hot slow_cold fast_cold
model-params: $(LAYOUT)
	@echo "== make model-params: signoff sim $(CONFIG) model at every corner (about 7 minutes)"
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
	@echo "== make model-records: the model bench over the supply and 120 OOK bursts of the model (about 7 minutes)"
	mkdir -p build/records
	touch build/records/sweep.stamp
	status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner typical --at vdd=$(RECORD_SUPPLIES) || status=$$?; \
	$(TCLSH) model/records.tcl -params model/params/typical.txt -supplies $(RECORD_SUPPLIES) \
		-sweep-status $$status -stamp build/records/sweep.stamp

# The power bench over the coil's Q at slow_hot and over capacitance added
# at the coil pin at slow_cold, outside CI, two runs at a time; each writes
# its record under doc/
COIL_QUALITIES := 7.5,8.5,10,12
COIL_PIN_ADDED := 0,50f,100f,150f

# Sweep the power bench: kind, record name, corner, parameter and values
define coil_sweep
	$(TCLSH) bench/coil_sweep.tcl stamp build/$(2).stamp
	status=0; \
	$(SIGNOFF) sim $(CONFIG) power --corner $(3) --at $(4)=$(5) -j 2 --out build/$(2) || status=$$?; \
	$(TCLSH) bench/coil_sweep.tcl $(1) build/$(2) doc/$(2).md $(5) $$status build/$(2).stamp
endef

coil-quality: $(LAYOUT)
	@echo "== make coil-quality: signoff sim power at slow_hot over coil Q $(COIL_QUALITIES) (about 6 minutes)"
	$(call coil_sweep,quality,coil_quality,slow_hot,qcoil,$(COIL_QUALITIES))

coil-pin: $(LAYOUT)
	@echo "== make coil-pin: signoff sim power at slow_cold over added pin capacitance $(COIL_PIN_ADDED) (about 6 minutes)"
	$(call coil_sweep,pin,coil_pin,slow_cold,coil_pin_added,$(COIL_PIN_ADDED))

# The rows that the reference can move but CI holds at 100 uA only (start-up,
# yield, the detector's margins) and the supply current with en low, run
# once with iref at both ends of its tolerance, outside CI
REFERENCE_ENDS := 90u,110u
REFERENCE_BENCHES := startup yield detector detector_quiet quiet
reference-ends: $(LAYOUT)
	@echo "== make reference-ends: signoff sim $(REFERENCE_BENCHES) with iref at $(REFERENCE_ENDS) (about 60 CPU-minutes on eight cores)"
	$(SIGNOFF) sim $(CONFIG) $(REFERENCE_BENCHES) --at iref=$(REFERENCE_ENDS) -j 8 --out build/reference_ends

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
test: banner-test synth-check logic-check unit layout flow
	status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	echo "== signoff run $(CORE_CONFIG)"; cat build/signoff_core.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI. Two benches run at a time; one bench's corners run in turn,
# because a second sim of a bench empties its run folder.
CROSSINGS := slow_cold_rc_typical fast_hot_low_supply slow_hot_rc_low fast_cold_rc_high
CROSSING_BENCHES := power startup detector yield detector_quiet loopgain
crossings: $(LAYOUT)
	@echo "== make crossings: $(CROSSING_BENCHES) at $(CROSSINGS) (about 30 CPU-minutes, two at a time)"
	mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P 2 -I{} sh -c \
		'status=0; for corner in $(CROSSINGS); do \
			$(SIGNOFF) sim bench/crossings.toml {} --corner $$corner --samples 0 \
				> build/crossings/{}.$$corner.log 2>&1 || status=1; \
			echo "== {} at $$corner"; cat build/crossings/{}.$$corner.log; \
		done; exit $$status'

# The power bench at typical with an inv_1 on every control input against
# the product's cells, outside CI. The inv_1 deck is bench/power.sp with its drive file swapped. Fails when
# p_high or p_low moves by more than 0.1 dB.
DRIVE_MARGIN_DB := 0.1
drive-margin: $(LAYOUT)
	@echo "== make drive-margin: signoff sim power at typical with the product's cells and with inv_1 drivers (about 3 minutes)"
	mkdir -p build/drive_margin
	sed 's#^\.include bench/drive\.spice$$#.include bench/drive_inv1.spice#' bench/power.sp > build/drive_margin/power_inv1.sp
	grep -q '^\.include bench/drive_inv1\.spice$$' build/drive_margin/power_inv1.sp
	status=0; \
	$(SIGNOFF) sim $(CONFIG) power --corner typical > build/drive_margin/power.log 2>&1 & product=$$!; \
	$(SIGNOFF) sim bench/drive_margin.toml power_inv1 --corner typical > build/drive_margin/power_inv1.log 2>&1 || status=1; \
	wait $$product || status=1; \
	echo "== power, product cells"; cat build/drive_margin/power.log; \
	echo "== power_inv1, inv_1 on every control input"; cat build/drive_margin/power_inv1.log; \
	test $$status -eq 0
	$(TCLSH) bench/drive_margin.tcl build/signoff/mahos.sim.power/spec/power/typical/post.log \
		build/signoff/drive_margin.sim.power_inv1/spec/power_inv1/typical/post.log $(DRIVE_MARGIN_DB)

# The power bench with the decoupling's gate feed inserted into the merged
# extraction, outside CI; fails when supply_carrier exceeds 1 mA
FEED_CORNERS := typical fast_cold
feed-check: $(LAYOUT)
	@echo "== make feed-check: layout/feed.tcl, then signoff sim bench/feed.toml power at $(FEED_CORNERS) (about 9 minutes)"
	$(TCLSH) layout/feed.tcl $(LAYOUT) $(LAYOUT_DIR)/mahos_core.feed build/feed/mahos_core.spice
	status=0; \
	for corner in $(FEED_CORNERS); do \
		$(SIGNOFF) sim bench/feed.toml power --corner $$corner > build/feed/power.$$corner.log 2>&1; \
		$(TCLSH) bench/feed_check.tcl build/signoff/feed.sim.power/spec/values.csv $$corner build/feed/power.$$corner.log || status=1; \
	done; \
	exit $$status

# The isolated p-well's paths, from the drawing's estimate beside the GDS,
# inserted into a copy of the merged extraction, and the kit's junction model
# placed on them by copies of the power and loop-gain benches, outside CI.
# The power bench runs at slow_hot and the loop gain at every corner, with
# iref at both values; fails when a figure misses the specification's limit.
WELL := $(LAYOUT_DIR)/mahos_core.well
WELL_DIR := build/well
WELL_IREF := 100u,90u
WELL_CORNERS := typical,slow_hot,fast_cold
well-junction: $(LAYOUT)
	@echo "== make well-junction: layout/well.tcl, then signoff sim bench/well.toml power at slow_hot and loopgain_well with iref at $(WELL_IREF) (about 3 minutes)"
	$(TCLSH) layout/well.tcl $(LAYOUT) $(WELL) $(WELL_DIR)
	status=0; \
	$(SIGNOFF) sim bench/well.toml power --corner slow_hot --at iref=$(WELL_IREF) -j 2 \
		--out $(WELL_DIR)/power > $(WELL_DIR)/power.log 2>&1 || status=1; \
	$(SIGNOFF) sim bench/well.toml loopgain_well --corner $(WELL_CORNERS) --at iref=$(WELL_IREF) -j 2 \
		--out $(WELL_DIR)/loopgain > $(WELL_DIR)/loopgain.log 2>&1 || status=1; \
	echo "== power"; cat $(WELL_DIR)/power.log; \
	echo "== loopgain_well"; cat $(WELL_DIR)/loopgain.log; \
	$(TCLSH) bench/well_junction.tcl $(WELL_DIR)/power $(WELL_DIR)/loopgain || status=1; \
	exit $$status

# The largest forward voltage of every junction of the well stack over the
# power and start-up benches with the junction as above, outside CI; writes
# doc/well_stack.md and fails when a junction is forward biased beyond
# WELL_STACK_LIMIT or a run fails
WELL_STACK_LIMIT := 0.3
WELL_STACK_CORNERS := slow_hot,fast_cold,slow_hot_high_supply,typical_high_supply
well-stack: $(LAYOUT)
	@echo "== make well-stack: signoff sim bench/well.toml stack_power stack_startup at $(WELL_STACK_CORNERS), three runs at a time (about 6 minutes)"
	$(TCLSH) layout/well.tcl $(LAYOUT) $(WELL) $(WELL_DIR)
	$(TCLSH) bench/well_stack.tcl decks $(WELL_DIR) $(WELL) $(WELL_STACK_LIMIT)
	$(TCLSH) bench/well_stack.tcl stamp build/well_stack.stamp doc/well_stack.md
	status=0; \
	$(SIGNOFF) sim bench/well.toml stack_power stack_startup --corner $(WELL_STACK_CORNERS) -j 3 \
		--out build/well_stack || status=$$?; \
	$(TCLSH) bench/well_stack.tcl record build/well_stack $(WELL) $(WELL_STACK_LIMIT) $$status \
		build/well_stack.stamp doc/well_stack.md

# Announce a long target before its prerequisites run
banner-test:
	@echo "== make test: tests, layout, flow, then signoff run on $(CORE_CONFIG) and $(CONFIG) (about 30 minutes of wall time)"

clean:
	rm -rf build
