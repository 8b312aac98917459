# mossplit build

PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_SPICE = $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice
KIT_LIB_TT = $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CORNER ?= tt_1v80_27C

.PHONY: all rtl synth tables test converter signoff clean

all: rtl synth tables

# controller for d_cosim
rtl: build/rtl/sar_ctrl_cosim.vvp

build/rtl/sar_ctrl_cosim.vvp: rtl/sar_ctrl.sv benches/cosim/sar_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $^

# controller as kit cells, for the power and power-down benches
synth: build/rtl/sar_ctrl_cells.spice

build/rtl/sar_ctrl_cells.v: rtl/sar_ctrl.sv rtl/synth.ys
	mkdir -p build/rtl
	cp $(KIT_LIB_TT) build/rtl/cells_tt.lib
	TMPDIR=/tmp yosys -q -s rtl/synth.ys -l build/rtl/synth.log

build/rtl/sar_ctrl_cells.spice: build/rtl/sar_ctrl_cells.v scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< $(KIT_SPICE) $@

# gm/ID tables
tables: build/sizing/tables.done

build/sizing/tables.done: sizing/gmid.py
	$(PYTHON) sizing/gmid.py
	touch $@

test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

# the converter at one corner, printing its codes
converter: rtl synth
	signoff sim signoff/adc.toml codes --corner $(CORNER)

signoff: all
	signoff run signoff/adc.toml

clean:
	rm -rf build
