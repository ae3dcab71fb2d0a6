# Atarail build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := atarail_bias atarail_ea atarail_pass atarail_cbias atarail_cgate atarail_fbdiv atarail_bleed atarail_enable \
	atarail_pass_cp atarail_cgate_cp atarail_cref
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORE_CELLS := atarail_ea atarail_pass atarail_cgate atarail_cbias
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists layout picture sim check test crossings datasheet records clean

all: netlists layout

netlists: $(NETLISTS) build/netlist/atarail_core.spice

# xschem comments out the top cell's .subckt lines, so we restore them and drop
# the closing .end, which lets the benches include the cell as a subcircuit.
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# The core's schematic for LVS: the hand-written core with its four leaf cells
build/netlist/atarail_core.spice: netlist/atarail_core.spice $(CORE_CELLS:%=build/netlist/%.spice)
	cat $^ > $@

# The drawn core
layout: build/gds/atarail_core.gds

build/gds/atarail_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/gds build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/atarail_core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Picture of the drawn core for the README, made with KLayout
picture: build/gds/atarail_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/atarail_core.png

# The bias cell with its beta-multiplier loop opened at MP1's gate, for the
# bias_loop bench: MP1's gate becomes the port pb_gate and pb is brought out.
build/netlist/atarail_bias_open.spice: build/netlist/atarail_bias.spice
	sed -e 's/^\.subckt atarail_bias \(.*\)$$/.subckt atarail_bias_open \1 pb pb_gate/' \
	    -e 's/^\(XMP1 [^ ]*\) pb /\1 pb_gate /' -e 's/^\.ends$$/.ends atarail_bias_open/' $< > $@
	@test $$(grep -c ' pb_gate' $@) -eq 2 || { echo "MP1's gate was not opened in $@"; rm -f $@; exit 1; }

# Transient bench at tt, 27 C: start-up, load step and release
sim: netlists layout
	signoff sim signoff/atarail.toml transient --corner tt

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; SIGNOFF OPEN passes with open items listed
check: netlists layout test
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# Block benches at the corner crossings, run by hand and recorded in
# doc/crossings.rst; CI does not run this target
crossings: netlists build/netlist/atarail_bias_open.spice
	signoff run -j 2 bench/crossings.toml

# Datasheet plots and characteristics table from the last run of
# signoff/atarail.toml; CI does not run this target
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/atarail

# Loop model records at tt beside the transistors: doc/model_*.png and the
# table in doc/model.rst; CI does not run this target
records: netlists layout
	$(PYTHON) -m model.records

clean:
	rm -rf build
