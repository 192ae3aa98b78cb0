# ==============================================================================
# Makefile  Netlists, logic image, benches and tests
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/ashmapbias.toml
CORNER     ?= tt
PYTHON     ?= python3

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists logic test clean bench-% crossed-%

all: netlists logic

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 10 on schematics with bus pins once their symbol sits beside
# them, while the netlist is complete, so the netlist itself is checked.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || (rm -f $@; echo "netlist of $* is incomplete"; exit 1)

# ------------------------------------------------------------------------------
# Logic image for co-simulation
# ------------------------------------------------------------------------------
RTL := rtl/ashmap_sar.sv rtl/ashmap_decoder.sv rtl/ashmap_logic.sv rtl/ashmap_logic_cosim.sv

logic: build/logic/ashmap_logic.vvp

build/logic/ashmap_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s ashmap_logic_cosim -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Benches, one at a time
# ------------------------------------------------------------------------------
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Crossed corners, run by hand and recorded in the design failures document
crossed-%: all
	signoff sim signoff/crossed/ashmapbias_crossed.toml $* --out build/signoff/crossed-$*

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
