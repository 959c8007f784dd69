# cisar build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export PDK_ROOT

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all views xschem seq test clean

all: views

views: xschem seq

# netlist leaf cells
xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >/dev/null
	@test -s $@

# synthesise the sequencer to kit cells
seq: build/seq/cisar_seq.spice

build/seq/cisar_seq.spice: rtl/cisar_seq.sv rtl/synth.ys rtl/to_spice.py
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -s rtl/synth.ys
	python3 rtl/to_spice.py build/seq/cisar_seq.json $@

clean:
	rm -rf build
