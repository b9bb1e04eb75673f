# Mahos build and test

SHELL := /bin/bash
export TMPDIR := /tmp
TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG := signoff/mahos.toml

.PHONY: all synth synth-check logic logic-check unit test typical clean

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

unit:
	$(TCLSH) tests/all.tcl

# Continuous integration: everything from source, the tests, then sign-off
test: synth-check logic-check unit
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
