PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv
CONFIG := signoff/hagro.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# blocks drawn by a script layout/CELL.tcl
DRAWN := hagro_halfcells hagro_comparator

# leaf cells with an xschem drawing xschem/CELL.sch
SCHEMATICS := hagro_bias hagro_comparator hagro_halfcells hagro_dac hagro_trim

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all osc test sim signoff layout cosim xschem png datasheet jitter-transient loop-delay crossed clean

all: osc

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# whole circuit at one corner, printing frequency and current
osc: $(VENV)/ready layout cosim
	signoff sim $(CONFIG) osc --corner $(CORNER)

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

# one bench at one corner while designing: make sim BENCH=wakeup CORNER=slow_cold
sim: $(VENV)/ready layout cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(VENV)/ready layout cosim
	signoff run $(CONFIG)

# every drawn block into build/layout/CELL.gds, always from its script
layout:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
	    rm -f build/layout/$$cell.gds; \
	    PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
	        </dev/null >build/layout/$$cell.log 2>&1; \
	    if grep -q "^Error" build/layout/$$cell.log || [ ! -s build/layout/$$cell.gds ]; then \
	        echo "layout: $$cell failed, see build/layout/$$cell.log"; exit 1; \
	    fi; \
	    echo "layout: build/layout/$$cell.gds"; \
	done

# the synthesised modulator as the osc bench runs it in Icarus through d_cosim
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cosim: dsm-netlist
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s hagro_dsm_osc -o build/dsm/hagro_dsm_osc.vvp \
	    benches/hagro_dsm_osc.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v \
	    build/dsm/hagro_dsm.v

# each drawing netlisted into build/xschem/CELL.spice and compared with spice/CELL.spice by Netgen
xschem:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m hagro.schematic_lvs $(SCHEMATICS)

# the pictures doc/layout_CELL.png
png: layout
	@for cell in $(DRAWN); do PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/render.py $$cell || exit 1; done

# the datasheet's table and curves, from the sign-off run in build/signoff/hagro and the model
datasheet: $(VENV)/ready
	python3 -m hagro.datasheet

# seeded transient-noise runs of the core that calibrate the jitter estimate, outside CI
jitter-transient: $(VENV)/ready
	python3 -m hagro.noise_transient tt:27 slow_cold:125

# loop delay split into pole, second stage and gates over the trim grid, outside CI
VIEW ?= schematic
loop-delay: $(VENV)/ready
	python3 -m hagro.loop_delay $(VIEW)

# each block's shortest bench at the crossed corners, outside CI: make crossed CROSSED="ss_hot osc"
crossed: $(VENV)/ready layout
	python3 -m hagro.crossed $(CROSSED)

clean:
	rm -rf build

# LOGIC
FLOW_HOME ?= /opt/orfs/flow
ORFS := env TMPDIR=/tmp HAGRO_ROOT=$(CURDIR) PDK_ROOT=$(PDK_ROOT) \
    $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk

.PHONY: dsm dsm-netlist dsm-gates flow

# RTL testbench against the model's modulator
dsm: $(VENV)/ready
	python3 -m hagro.dsm_bench --folder build/dsm/rtl

# synthesised netlist for d_cosim, from the stock flow's own synthesis
dsm-netlist:
	rm -rf build/dsm/orfs
	$(ORFS) WORK_HOME=$(CURDIR)/build/dsm/orfs synth
	cp build/dsm/orfs/results/sky130hd/hagro_dsm/base/1_2_yosys.v build/dsm/hagro_dsm.v

# the same testbench on that netlist with the kit's functional cell models
dsm-gates: $(VENV)/ready dsm-netlist
	python3 -m hagro.dsm_bench --folder build/dsm/gates --netlist build/dsm/hagro_dsm.v

# stock flow on sky130hd with the slack and violation figures, in build/flow
flow: $(VENV)/ready
	rm -rf build/flow
	python3 -m hagro.flow_bench --folder build/flow
