# ------------------------------------------------------------------------------
# Makefile  Netlists, characterisation, tests and sign-off of lo24
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
# The example testbench is not a cell and has a target of its own
CELLS   := $(filter-out lo24_example,$(basename $(notdir $(wildcard xschem/*.sch))))
NETLIST := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
LAYOUTS := lo24_div1 lo24_div2 lo24_driver lo24_buffer
STAGES  := lo24_div1 lo24_div2
DRAWN   := $(filter-out $(STAGES),$(LAYOUTS))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PDK := ihp-sg13g2

.PHONY: all netlist layout layout-png model model-cards example char records records-wakes records-curves test typical signoff pending check datasheet divider-window supply-ramp clean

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
# Drawn layouts
# ==============================================================================
# Each cell is drawn by Magic in its own folder, which starts empty because a
# stale .mag there would be loaded without its generated subcells. The KLayout
# step adds the EXTBlock that Magic leaves off the rppd bodies. The LVS netlist
# of a divider stage is the stage with its latch, that of the driver and the
# buffer their xschem cell in build/cells/. Each drawn cell is then extracted
# by signoff with its own configuration, and the whole-LO benches simulate
# that extraction with the parallel MOS fingers merged, from build/merged/.
layout: $(LAYOUTS:%=build/layout/%.gds) $(STAGES:%=build/layout/%.spice) build/cells/lo24_driver.spice \
        build/cells/lo24_buffer.spice $(LAYOUTS:%=build/merged/%.spice)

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

# signoff extract writes build/extracted/CELL.spice, from the cell's own
# configuration, against the stage netlist or the xschem cell. A failed merge
# leaves no netlist behind.
$(STAGES:%=build/extracted/%.spice): build/extracted/%.spice: build/layout/%.spice
$(DRAWN:%=build/extracted/%.spice): build/extracted/%.spice: build/cells/%.spice

$(LAYOUTS:%=build/extracted/%.spice): build/extracted/%.spice: build/layout/%.gds signoff/%.toml
	@rm -f $@ && signoff extract signoff/$*.toml $* >build/layout/$*/extract.log 2>&1 \
	    || { tail -20 build/layout/$*/extract.log; echo "signoff extract failed on $*"; exit 1; }
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/merged/%.spice: build/extracted/%.spice lo24/extraction.py
	@$(PYTHON) -m lo24.extraction $< $@ >/dev/null

# Pictures for the notes, written by layout/layout_png.py, of every drawn cell
# or of those given (make layout-png PICTURES=lo24_driver)
PICTURES ?= $(LAYOUTS)

layout-png: $(PICTURES:%=build/layout/%.gds)
	@for cell in $(PICTURES); do \
	    KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	        -r layout/layout_png.py -rd gds=build/layout/$$cell.gds \
	        -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# ==============================================================================
# Verilog-A model
# ==============================================================================
model: build/model/lo24.osdi

build/model/lo24.osdi: model/lo24.va
	@mkdir -p build/model
	@openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Fitted cards of the three corners, from the model bench's own transistor runs
MODEL_CORNERS := tt slow_cold fast_hot

model-cards: netlist layout
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/lo24.toml model --corner $$corner --out build/model/cards -j 1 || exit 1; \
	    { echo "* Generated by make model-cards on $$(date -u +%F) from the model bench at $$corner"; \
	      cat build/model/cards/spec/model/$$corner/lo24_model.mod; } >model/lo24_$$corner.mod; \
	done

# ==============================================================================
# Example testbench of both views
# ==============================================================================
# It stops on a missing tt card rather than run the model with its defaults.
example: netlist model
	@test -s model/lo24_tt.mod || { echo "model/lo24_tt.mod is missing; make model-cards writes it"; exit 1; }
	@rm -rf build/example && mkdir -p build/example/home/.xschem
	@HOME=$(CURDIR)/build/example/home xschem --rcfile xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory' -o build/example -N lo24_example.spice \
	    xschem/lo24_example.sch >build/example/xschem.log 2>&1
	@grep -q '^nlo_model ' build/example/lo24_example.spice || { echo "xschem gave no model instance"; exit 1; }
	@cd build/example && SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice \
	    ngspice -b lo24_example.spice >ngspice.log 2>&1; status=$$?; \
	    if [ $$status -ne 0 ] || grep -q '^Error' ngspice.log || [ ! -s lo24_example.txt ]; then \
	        tail -20 ngspice.log; echo "example run failed"; exit 1; fi
	@echo "waveforms in build/example/lo24_example.txt"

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

# bash's time counts the ngspice runs of each configuration as its children
signoff: netlist layout
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    TIMEFORMAT="signoff: $$config took %0R s of wall time and %0U s user + %0S s system CPU"; \
	    time signoff run $$config || exit 1; \
	done

pending:
	@echo "==== signoff/pending: rows and parts not met or not built yet ===="
	@cat signoff/pending

# The whole of CI: netlists, measurement tests, sign-off, the open list
check: netlist layout model test pending signoff

# ==============================================================================
# Records
# ==============================================================================
# Too long for CI. Each model record reruns the model bench at a corner whose
# card in build/records/model is missing or older than the model, the bench or
# the netlists, one corner at a time, and rewrites its own section of
# doc/records.md with the failures. It exits non-zero on a failed run or on a
# figure beyond its tolerance, after the report is written.
records: records-wakes records-curves

records-wakes: netlist layout
	$(PYTHON) scripts/records.py wakes

records-curves: netlist layout
	$(PYTHON) scripts/records.py curves

# The extracted div1 stage over input frequency and drive at every corner,
# about ten minutes on three cores
divider-window: netlist layout
	$(PYTHON) scripts/divider_window.py --cores 3

# The whole LO from a vcc ramp at every corner, for the rise time of the vcc
# rating, one ngspice run a ramp time
RAMP_CORES ?= 8

supply-ramp: netlist layout
	$(PYTHON) scripts/supply_ramp.py --cores $(RAMP_CORES)

# ==============================================================================
# Datasheet
# ==============================================================================
# Plots and the characteristics table in doc/, from a whole sign-off run
RUN   ?= build/signoff/lo24
LABEL ?= in $(RUN)

datasheet:
	$(PYTHON) scripts/datasheet.py --run $(RUN) --datasheet doc/datasheet.md --label "$(LABEL)"

clean:
	rm -rf build
