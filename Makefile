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

.PHONY: all netlists logic test clean bench-%

all: netlists logic

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Benches, one at a time
# ------------------------------------------------------------------------------
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
