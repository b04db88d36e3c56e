# ------------------------------------------------------------------------------
# Makefile  Netlists, characterisation, tests and sign-off of lo24
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
LAYOUTS := lo24_div1 lo24_div2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PDK := ihp-sg13g2

.PHONY: all netlist layout layout-png char test typical signoff pending check clean

all: netlist

# ==============================================================================
# xschem netlists
# ==============================================================================
# Each run gets its own HOME folder, since xschem exits without a netlist when
# several start at once and HOME has no .xschem.
netlist: $(NETLIST) $(CELLS:%=build/cells/%.spice)

build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem build/xschem/home.$*/.xschem
	@HOME=$(CURDIR)/build/xschem/home.$* xschem --rcfile xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

# The same cells as plain subcircuits, for decks and LVS netlists that include
# them directly (xschem writes the .subckt lines as comments)
build/cells/%.spice: build/xschem/%.spice
	@mkdir -p build/cells
	@sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< >$@
	@grep -q '^\.subckt $* ' $@ || { echo "no $* subcircuit in $@"; exit 1; }

# ==============================================================================
# Divider stage layouts
# ==============================================================================
# Each stage is drawn by Magic in its own folder, which starts empty because a
# stale .mag there would be loaded without its generated subcells. The KLayout
# step adds the EXTBlock that Magic leaves off the rppd bodies. The LVS netlist
# is the stage with its latch.
layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl layout/lo24_latch.tcl layout/add_extblock.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	@cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; echo "magic failed on $*"; exit 1; }
	@$(PYTHON_EXE) layout/add_extblock.py build/layout/$*/$*.gds $@ --top $*

build/layout/lo24_div%.spice: spice/lo24_div%.spice build/cells/lo24_latch%.spice
	@mkdir -p build/layout
	@{ echo "* lo24_div$* with its latch, for LVS"; \
	   sed -n '/^\.subckt/,/^\.ends/p' spice/lo24_div$*.spice; \
	   cat build/cells/lo24_latch$*.spice; } >$@

# Pictures for the notes, written by layout/layout_png.py
layout-png: layout
	@for cell in $(LAYOUTS); do \
	    KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	        -r layout/layout_png.py -rd gds=build/layout/$$cell.gds \
	        -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# ==============================================================================
# Device characterisation
# ==============================================================================
char: netlist
	$(PYTHON) scripts/char_npn.py --out build/char

# ==============================================================================
# Tests and sign-off
# ==============================================================================
test:
	$(PYTHON) -m pytest -q tests

typical: netlist layout
	$(PYTHON) scripts/typical.py

signoff: netlist layout
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "==== signoff/pending: rows and parts not met or not built yet ===="
	@cat signoff/pending

# The whole of CI: netlists, measurement tests, sign-off, the open list
check: netlist layout test pending signoff

clean:
	rm -rf build
