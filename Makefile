# koulock build and benches
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
PYTHON ?= python3
TOOLS := ngspice xschem signoff iverilog verilator magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LOGIC_SOURCES := $(sort $(wildcard logic/*.sv)) logic/cosim/koulock_cosim.sv

.PHONY: all setup netlist cosim model parameters lock loop-full osc-crossings test plots layout layout-check extract \
	drawn-cell drawn-cell-study clean

all: netlist model cosim layout

# Python packages from PyPI. ngspice, xschem and signoff come with the machine, Icarus from .ci/run
setup: build/setup.done

build/setup.done: requirements.txt
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

netlist: $(NETLISTS) build/netlist/ring_oscillator.spice

# xschem needs its user folder, and memory undo when several start at once
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(@D) --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@

# The control logic for d_cosim, which the loop bench's settling run co-simulates. vlnggen builds
# in the folder it runs in, and names the library after a .v source, so '.so' for SystemVerilog.
# It ends with status 0 when Verilator fails, so the library's presence is the test.
cosim: build/cosim/koulock_cosim.so

build/cosim/koulock_cosim.so: $(LOGIC_SOURCES)
	@command -v verilator >/dev/null || { echo "missing tool: verilator" >&2; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module koulock_cosim --x-initial-edge \
	    $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1
	@test -s build/cosim/.so || { tail -20 build/cosim/vlnggen.log >&2; exit 1; }
	mv build/cosim/.so $@

# The drawn ring: the delay cell and replica_bias as cells of their own, then the ring level from them.
# Magic ends with status 0 after an error in its script, so its logs and the outputs are the test. The
# script writes the ring's GDS in a second Magic run (write_ring.log).
LAYOUT_CELLS := delay_cell replica_bias ring_oscillator

layout: build/layout/ring_oscillator.gds

build/layout/ring_oscillator.gds: layout/ring_oscillator.tcl build/netlist/delay_cell.spice build/netlist/replica_bias.spice
	@command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log >&2; exit 1; }
	@! grep -q "Error parsing\|ring_oscillator.tcl:" $(@D)/magic.log || { grep -A3 "Error parsing\|ring_oscillator.tcl:" $(@D)/magic.log >&2; exit 1; }
	@! grep -qi "error" $(@D)/write_ring.log || { grep -i "error" $(@D)/write_ring.log >&2; exit 1; }
	@for cell in $(LAYOUT_CELLS); do test -s $(@D)/$$cell.gds && test -s $(@D)/$$cell.mag || \
	    { echo "layout: $$cell not written" >&2; exit 1; }; done

# The ring's schematic: its level and both cells in one file, for LVS and the extraction's ports. LVS
# refuses ideal elements, so the drawn ring carries no wire estimate.
build/netlist/ring_oscillator.spice: spice/ring_oscillator.spice build/netlist/delay_cell.spice build/netlist/replica_bias.spice
	@mkdir -p $(@D)
	printf '%s\n' '* koulock ring oscillator for LVS, written by make (Makefile)' > $@.tmp
	cat build/netlist/replica_bias.spice build/netlist/delay_cell.spice spice/ring_oscillator.spice >> $@.tmp
	@! grep -qi '^c' $@.tmp || { echo "ideal capacitor left in $@" >&2; exit 1; }
	mv $@.tmp $@

# The ring's two cells alone, in a working configuration outside signoff/: signoff/ring_oscillator.toml
# checks the ring whole, and drawn-cell runs the extracted delay cell
build/layout/cells.toml: Makefile
	@mkdir -p $(@D)
	printf '%s\n' '# Working configuration of the two drawn cells of the ring, written by make (Makefile)' \
	    'kind = "analog"' 'kit = "sky130"' '' '[library]' 'cells = ["delay_cell", "replica_bias"]' \
	    'layout = "build/layout/{cell}.gds"' 'schematic = "build/netlist/{cell}.spice"' > $@

# DRC, LVS and extraction of the ring's cells
layout-check: build/layout/ring_oscillator.gds build/layout/cells.toml
	signoff run build/layout/cells.toml --only drc,lvs,pex

# Capacitance only, after signoff matches the layout. The benches run the ring's extraction with its
# parallel fingers merged (benches/extraction.py), which signoff/koulock.toml names.
extract: build/extracted/delay_cell.spice build/extracted/ring_oscillator.merged.spice

build/extracted/delay_cell.spice: build/layout/ring_oscillator.gds build/layout/cells.toml build/netlist/delay_cell.spice
	signoff extract build/layout/cells.toml delay_cell
	@test -s $@

build/extracted/ring_oscillator.spice: build/layout/ring_oscillator.gds build/netlist/ring_oscillator.spice signoff/ring_oscillator.toml
	signoff extract signoff/ring_oscillator.toml ring_oscillator
	@test -s $@

build/extracted/ring_oscillator.merged.spice: build/extracted/ring_oscillator.spice benches/extraction.py
	$(PYTHON) -m benches.extraction $< $@

# Three extracted cells in the ring against three schematic cells, at tt, ss_hot and ff_cold
drawn-cell: setup netlist layout-check build/extracted/delay_cell.spice
	$(PYTHON) -m benches.drawn_cell > build/drawn-cell.txt; status=$$?; cat build/drawn-cell.txt; exit $$status

# Sizing study: loads and tail LOADS times as wide in copies of the netlists, drawn, extracted and run
# as drawn-cell, with the schematics left as they are
LOADS ?= 1.1
drawn-cell-study: setup netlist build/extracted/delay_cell.spice
	$(PYTHON) -m benches.drawn_cell --loads $(LOADS) > build/drawn-cell-study.txt; status=$$?; \
	    cat build/drawn-cell-study.txt; exit $$status

# Real-number model alone at channel 2, from its committed test parameters
model:
	$(MAKE) -C model run

# The model's parameter sets in tests/cases from block runs at tt, ss_hot and ff_cold, side by side
parameters: setup netlist extract
	$(PYTHON) -m benches.parameters

# One bench at one corner, outside signoff: make bench-osc CORNER=ss_hot
bench-%: setup netlist cosim extract
	$(PYTHON) -m benches $* --corner $(CORNER)

# The osc bench at the crossings of the specification's ranges, outside signoff, one after another.
# slow_cold and fast_hot are also rows of signoff/koulock.toml, the passives' crossings only here.
CROSSINGS := slow_cold fast_hot slow_hot_low_passives fast_cold_high_passives

osc-crossings: setup netlist extract
	@mkdir -p build/crossings
	@status=0; for crossing in $(CROSSINGS); do \
	    echo "osc at $$crossing"; \
	    $(PYTHON) -m benches osc --corner $$crossing > build/crossings/osc_$$crossing.txt \
	        2> build/crossings/osc_$$crossing.log || { status=1; tail -5 build/crossings/osc_$$crossing.log; }; \
	    cat build/crossings/osc_$$crossing.txt; \
	done; exit $$status

# The closed loop at tt, through signoff, with its stages as they run and its verdict
lock: setup netlist cosim extract
	$(PYTHON) -m benches.lock

# Measurement tests, then every configuration in signoff/, then the open items
# The ring's cells' DRC, LVS and extraction run through the working configuration under build/
test: setup netlist cosim layout extract
	$(PYTHON) -m pytest -q tests
	$(MAKE) layout-check
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# Whole acquisition on transistors at tt, hours of CPU
loop-full: setup netlist extract
	$(PYTHON) -m benches loop_full --corner tt | tee build/loop-full.txt

plots: setup netlist cosim extract
	$(PYTHON) -m benches.plot_tuning
	$(PYTHON) -m benches.plot_lock
	$(PYTHON) -m benches.plot_logic
	$(PYTHON) -m benches.plot_noise
	$(PYTHON) -m benches.plot_step
	$(PYTHON) -m benches.plot_layout

clean:
	rm -rf build
