PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/senseamp.toml

LEAVES := csa_bias csa_gm csa_summing csa_output csa_network csa_ladder \
          csa_tgate csa_shifter csa_interlock
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

.PHONY: all netlist test signoff typical gm-sweep clean

all: netlist

netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder, and a memory undo buffer when several start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; cat $@.log; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
