# ------------------------------------------------------------------------------
# Makefile  Netlists, characterisation, tests and sign-off of lo24
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
export PDK := ihp-sg13g2

.PHONY: all netlist char test typical signoff pending check clean

all: netlist

# ==============================================================================
# xschem netlists
# ==============================================================================
# Each run gets its own HOME folder, since xschem exits without a netlist when
# several start at once and HOME has no .xschem.
netlist: $(NETLIST)

build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem build/xschem/home.$*/.xschem
	@HOME=$(CURDIR)/build/xschem/home.$* xschem --rcfile xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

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

typical: netlist
	$(PYTHON) scripts/typical.py

signoff: netlist
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "==== signoff/pending: rows and parts not met or not built yet ===="
	@cat signoff/pending

# The whole of CI: netlists, measurement tests, sign-off, the open list
check: netlist test pending signoff

clean:
	rm -rf build
