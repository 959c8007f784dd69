# cisar build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export PDK_ROOT

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all views xschem seq conversion test clean

# build every view and convert one mid-scale pixel at tt
all: views conversion

conversion: views
	signoff sim signoff/cisar.toml conversion --corner tt --at signal_mv=320

views: xschem seq cosim

# netlist leaf cells
xschem: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >/dev/null
	@test -s $@

# draw the cells of the DAC core and write their LVS netlists
.PHONY: layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := cisar_capdac cisar_cell_up cisar_cell_dn cisar_steer_up cisar_steer_dn cisar_tswitch cisar_calcap cisar_calcap_dn cisar_park cisar_dac

layout: build/layout/cells.done $(DRAWN:%=build/lvs/%.spice)

build/layout/cells.done: layout/cisar_dac.tcl layout/cisar_dac_top.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cisar_dac.tcl > build/magic_layout.log 2>&1
	@grep ': drc ' build/magic_layout.log
	@! grep -q ': drc [1-9]' build/magic_layout.log
	@touch $@

build/lvs/%.spice: layout/lvs_netlist.py xschem $(wildcard spice/*.spice)
	python3 layout/lvs_netlist.py $* $@

# picture of the drawn DAC for the docs
.PHONY: layout-image

layout-image: layout
	$(PYTHON_EXE) layout/render.py

# synthesise the sequencer to kit cells
seq: build/seq/cisar_seq.spice

build/seq/cisar_seq.spice: rtl/cisar_seq.sv rtl/synth.ys rtl/to_spice.py
	@mkdir -p build/seq
	ln -sfn $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd build/seq/sc_hd
	TMPDIR=/tmp yosys -q -s rtl/synth.ys
	python3 rtl/to_spice.py build/seq/cisar_seq.json $@

# run the sequencer testbench on the RTL and on the gate netlist
.PHONY: seq-check

SC_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SC_MODELS := $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -I rtl/tb

seq-check: build/seq/cisar_seq.spice
	$(IVERILOG) -o build/seq/tb_rtl.vvp rtl/tb/cisar_seq_tb.sv rtl/cisar_seq.sv $(SC_MODELS)
	vvp -n build/seq/tb_rtl.vvp
	$(IVERILOG) -o build/seq/tb_gates.vvp rtl/tb/cisar_seq_tb.sv build/seq/cisar_seq.v $(SC_MODELS)
	vvp -n build/seq/tb_gates.vvp

# reset test of the sequencer RTL
.PHONY: seq-reset flow

seq-reset:
	python3 benches/seq_reset.py

# place and route the sequencer through the stock ORFS flow and time it
flow:
	python3 flow/seq_flow.py

# compile the sequencer gate netlist for d_cosim
# The gate netlist has no timescale of its own and takes the kit's 1ns/1ps
# from the models listed ahead of it. Flip-flops and latches get 0.3 ns, near
# the kit's clock-to-output delay, so the state settles inside the 4 ns
# injection delay as it does in the transistors.
.PHONY: cosim

cosim: build/cosim/cisar_seq.vvp

build/cosim/cisar_seq.vvp: build/seq/cisar_seq.spice rtl/tb/cisar_seq_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.3 -s cisar_seq_cosim -o $@ $(SC_MODELS) build/seq/cisar_seq.v rtl/tb/cisar_seq_cosim.sv

# one conversion at tt at the sign-off setting, then again at a tighter one
# (chgtol 1e-16, 0.5 ns step limit, trtol 1) from the same header and netlist
.PHONY: reference

REFERENCE_RUN := build/signoff/cisar.sim.conversion/spec/conversion/tt_signal_mv_320.0

reference: views
	signoff sim signoff/cisar.toml conversion --corner tt --at signal_mv=320
	rm -rf build/reference && mkdir -p build/reference
	SIGNOFF_HEADER=$(CURDIR)/$(REFERENCE_RUN)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(REFERENCE_RUN)/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/reference python3 benches/adc_bench.py conversion --reference

# measurement tests, then the whole sign-off
# Each whole-converter run holds about 0.6 GB, so all cores can run at once.
# The drawn cells' short run goes beside the long one and prints its report as
# one block when it ends, so the main verdict stays last.
test: views layout
	python3 -m pytest -q tests
	$(MAKE) seq-check
	@echo 'open items (signoff/pending):'
	@cat signoff/pending
	@mkdir -p build && rm -f build/dac_layout.rc
	( signoff run -j 2 signoff/dac_layout.toml > build/dac_layout.log 2>&1; echo $$? > build/dac_layout.rc; \
	  cat build/dac_layout.log ) & \
	signoff run -j $$(nproc) signoff/cisar.toml; status=$$?; wait; \
	test $$status -eq 0 && test "$$(cat build/dac_layout.rc)" -eq 0

clean:
	rm -rf build
