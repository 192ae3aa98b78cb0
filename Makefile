# ==============================================================================
# Makefile  Netlists, layout, logic image, benches and tests
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/ashmapbias.toml
CORNER     ?= tt
PYTHON     ?= python3

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout logic flow test clean stimulus bench-% crossed-% design-% model-records model-compare tones datasheet

all: netlists layout logic

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 10 after any netlist error, and also on a schematic with bus
# pins once its symbol sits beside it, where it misreads every bus bit as a pin
# of the wrong direction while the netlist is complete. That one error is let
# through. A symbol that xschem cannot find gives exit 0, a "Symbol not found"
# line in the log and a MISSING comment in place of the instance, so the log
# and the netlist are both read. The log prints each schematic's full path, so
# the error pattern keeps its capital or small E and a clone whose path holds
# "mirror" is not failed.
BUS_PIN_ERROR := ^Error: Symbol [^ ]*\.sym: Unmatched subcircuit schematic pin direction: [A-Za-z0-9_]+\[[0-9]+\](,[A-Za-z0-9_]+\[[0-9]+\])*$$

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@ $(@:.spice=.log) $(@:.spice=.out) $(@:.spice=.err)
	@status=0; \
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -l $(abspath $(@:.spice=.log)) \
	    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	    -o $(abspath $(@D)) -N $(@F) $< </dev/null >$(@:.spice=.out) 2>&1 || status=$$?; \
	cat $(@:.spice=.log) $(@:.spice=.out) 2>/dev/null | grep -E '[Ee]rror|ERROR|not found|MISSING' \
	    | grep -v -E '$(BUS_PIN_ERROR)' >$(@:.spice=.err); \
	fail=""; \
	if [ $$status -ne 0 ] && [ $$status -ne 10 ]; then fail="xschem exit $$status"; fi; \
	if [ $$status -eq 10 ] && ! { [ -f xschem/$*.sym ] && grep -q -E '$(BUS_PIN_ERROR)' $(@:.spice=.log); }; then \
	    fail="xschem exit 10 without the bus-pin error"; fi; \
	if [ -s $(@:.spice=.err) ]; then fail="xschem errors"; fi; \
	if [ ! -f $@ ]; then fail="no netlist"; \
	elif grep -q 'IS MISSING' $@; then fail="missing instance"; \
	elif ! grep -q '^\.subckt $* ' $@ || ! grep -q '^\.ends' $@; then fail="incomplete netlist"; fi; \
	if [ -n "$$fail" ]; then \
	    echo "netlist of $* failed: $$fail"; cat $(@:.spice=.err); grep 'IS MISSING' $@ 2>/dev/null; \
	    rm -f $@; exit 1; \
	fi; \
	rm -f $(@:.spice=.err)

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------
# Magic reports a Tcl error in the script and carries on, so the log is read
# and the top cell must have been written.
layout: build/layout/ashmap_core.mag

build/layout/ashmap_core.mag: layout/ashmap_core.tcl
	@mkdir -p $(@D)
	@rm -f $(@D)/*.mag $(@D)/*.gds
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1 \
	    || { echo "layout failed: magic exit $$?"; exit 1; }
	@if grep -i -E 'error|can.t|not found' $(@D)/magic.log; then echo "layout failed"; rm -f $@; exit 1; fi
	@test -s $@ && test -s $(@D)/ashmap_core.gds || { echo "layout failed: no cell written"; exit 1; }

doc/ashmap_core_layout.png: build/layout/ashmap_core.mag layout/plot.py
	$${PYTHON_EXE:-$(PYTHON)} layout/plot.py build/layout/ashmap_core.gds $@

# ------------------------------------------------------------------------------
# Logic image for co-simulation
# ------------------------------------------------------------------------------
RTL := rtl/ashmap_sar.sv rtl/ashmap_decoder.sv rtl/ashmap_logic.sv rtl/ashmap_logic_cosim.sv

logic: build/logic/ashmap_logic.vvp

build/logic/ashmap_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s ashmap_logic_cosim -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Logic through the kit's OpenROAD flow
# ------------------------------------------------------------------------------
flow:
	flow/run.sh

# ------------------------------------------------------------------------------
# Benches, one at a time
# ------------------------------------------------------------------------------
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Crossed corners, run by hand and recorded in the design failures document
JOBS ?= 2
crossed-%: all
	signoff sim signoff/crossed/ashmapbias_crossed.toml $* -j $(JOBS) --out build/signoff/crossed-$*

# Design decks, which judge nothing
design-%: all
	signoff sim signoff/design/ashmapbias_design.toml $* -j $(JOBS) --corner $(CORNER) --out build/signoff/design-$*

# The image bench's figures over the tones of ashmap.tones, at tt in both
# ranges, each run from a copy of the image bench's own deck with its tone
# bits swapped. Every run holds about 3 GB, so keep JOBS at 2 at most.
TONES_OUT ?= build/tones
tones: all
	signoff sim $(CONFIG) image --corner tt -j $(JOBS)
	$(PYTHON) -m ashmap.tones --corner tt --range 0 --run $(TONES_OUT) --jobs $(JOBS)
	$(PYTHON) -m ashmap.tones --corner tt --range 1 --run $(TONES_OUT) --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Generated stimuli
# ------------------------------------------------------------------------------
# The word and bit sources of the tone benches are committed; this remakes them.
stimulus:
	$(PYTHON) -m ashmap.stimulus benches/common/tone_bits.sp --bits --lo-start-us 0.1
	$(PYTHON) -m ashmap.stimulus benches/common/tone_words_whole.sp --lo-start-us 18 --samples 4
	$(PYTHON) -m ashmap.stimulus benches/design/tone_bits_slice.sp --bits --lo-start-us 0.3

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Model records and datasheet
# ------------------------------------------------------------------------------
# Both read the last whole sign-off in build/signoff: the long model records
# take the parameters of its model run at tt, and the datasheet its figures.
# REVISION names the revision that the sign-off ran.
MODEL_RUN ?= build/signoff/ashmapbias/spec/model/tt

model-records:
	$(PYTHON) -m ashmap.sweeps $(MODEL_RUN) build/model/records.json

# The model against the transistors at the image bench's tone, at tt in both
# ranges: the image bench at reltol 1e-4 (ashmapbias_compare.toml, about 50
# CPU minutes) and the model bench run one after the other, and the
# comparison is recorded for the datasheet, met or not, in
# build/model/compare.json.
COMPARE_OUT ?= build/signoff/compare
model-compare: all
	signoff sim signoff/design/ashmapbias_compare.toml image --corner tt --at range=0,1 -j 2 --out $(COMPARE_OUT)
	signoff sim $(CONFIG) model --corner tt --out $(COMPARE_OUT)-model
	$(PYTHON) -m ashmap.compare $(COMPARE_OUT)/spec/image $(COMPARE_OUT)-model/spec/model/tt build/model/compare.json

datasheet:
	@test -n "$(REVISION)" || { echo "give REVISION, the revision of the sign-off run"; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null \
	    || { echo "the datasheet's plots need matplotlib: $(PYTHON) -m pip install matplotlib"; exit 1; }
	$(PYTHON) -m ashmap.datasheet --sweeps build/model/records.json --revision $(REVISION) \
	    $(if $(wildcard build/model/compare.json),--compare build/model/compare.json)
