# mossplit build

PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_SPICE = $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice
KIT_LIB_TT = $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CORNER ?= tt_1v80_27C

.PHONY: all rtl synth model logic flow tables test converter sine signoff crossings clean

all: rtl synth model logic tables layout

# controller for d_cosim
rtl: build/rtl/sar_ctrl_cosim.vvp

build/rtl/sar_ctrl_cosim.vvp: rtl/sar_ctrl.sv benches/cosim/sar_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $^

# converter model, compiled for its sine and DC benches
MODEL_SOURCES = rtl/sar_ctrl.sv model/adc_model.sv
VERILATOR_FLAGS = --binary --timing --sched-zero-delay -O2 -Wno-fatal

model: build/model/sine build/model/dc

build/model/sine: $(MODEL_SOURCES) model/sine_tb.sv
	mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --Mdir build/model/sine.obj --top-module sine_tb -o ../sine $^ > build/model/sine.log

build/model/dc: $(MODEL_SOURCES) model/dc_tb.sv
	mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --Mdir build/model/dc.obj --top-module dc_tb -o ../dc $^ > build/model/dc.log

# controller as kit cells, for the power and power-down benches
synth: build/rtl/sar_ctrl_cells.spice

build/rtl/sar_ctrl_cells.v: rtl/sar_ctrl.sv rtl/synth.ys
	mkdir -p build/rtl
	cp $(KIT_LIB_TT) build/rtl/cells_tt.lib
	TMPDIR=/tmp yosys -q -s rtl/synth.ys -l build/rtl/synth.log

build/rtl/sar_ctrl_cells.spice: build/rtl/sar_ctrl_cells.v scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< $(KIT_SPICE) $@

# controller benches in Icarus: the logic bench around the model, and the reset test
logic: build/logic/logic.vvp build/logic/reset.vvp

build/logic/logic.vvp: $(MODEL_SOURCES) benches/logic_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ -s logic_tb $^

build/logic/reset.vvp: rtl/sar_ctrl.sv benches/reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ -s reset_tb $^

# controller through the kit's OpenROAD flow, by hand; the flow bench runs it in sign-off
flow:
	$(PYTHON) flow/run.py build/flow

# gm/ID, driver settling, latch regeneration and array mismatch tables
tables: build/sizing/tables.done

build/sizing/tables.done: sizing/gmid.py sizing/drivers.py sizing/latch.py sizing/mismatch.py
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/latch.py
	$(PYTHON) sizing/drivers.py
	$(PYTHON) sizing/mismatch.py | tee build/sizing/mismatch.txt
	touch $@

# DAC array, with transistors from the kit's Magic generators
.PHONY: layout
layout: build/gds/cdac.gds

build/gds/cdac.gds: layout/cdac.py
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) layout/cdac.py

# datasheet picture of the array, titled with the commit it is drawn from
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout-picture
layout-picture: build/gds/cdac.gds
	@if [ -n "$$(git status --porcelain -- layout)" ]; then \
	    echo "layout-picture: layout/ has uncommitted changes, commit them first"; exit 1; fi
	$(KLAYOUT_PYTHON) layout/plot.py render
	$(PYTHON) layout/plot.py annotate --commit $$(git rev-parse --short HEAD)

test: model
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

# the converter at one corner, printing its codes
converter: rtl synth layout
	$(PYTHON) -m pip install -q -r requirements.txt
	signoff sim signoff/adc.toml codes --corner $(CORNER)

# every block's shortest bench and the converter's codes, wake-up and DC transfer at the crossings
CROSSINGS = ss_1v62_m40C_rclow,ff_1v62_125C,ff_1v98_m40C,ff_1v98_125C_rchigh
CROSSING_BENCHES = bias bias_pulse preamp strongarm startup bootstrap weights bridge codes wake pd_pulse dc

crossings: rtl synth layout
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) > build/crossings/$$bench.log 2>&1 || status=1; \
	    cat build/crossings/$$bench.log; \
	done; exit $$status

# a coherent sine near Nyquist on the whole converter, beside the model
sine: rtl model layout
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build/extended
	signoff sim extended/extended.toml sine --corner tt_1v80_27C > build/extended/sine.log 2>&1; \
	    status=$$?; cat build/extended/sine.log; exit $$status

signoff: all
	signoff run signoff/adc.toml

clean:
	rm -rf build
