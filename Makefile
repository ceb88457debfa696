SHELL := /bin/bash
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
KIT := $(PDK_ROOT)/ihp-sg13g2
CELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
RTL := rtl/kr_clkgate.sv rtl/kr_seq.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
export TMPDIR := /tmp

.PHONY: all build test pytest signoff seq-sim seq-flow burst clean

all: build

# BUILD
build: build/rtl/kr_seq.vvp build/seq/kr_seq_cells.spice build/gds/kr_amp.gds \
	build/extracted_own/kr_amp.spice

build/rtl/kr_seq.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

build/seq/kr_seq.json: $(RTL) scripts/synth_seq.tcl
	@mkdir -p $(@D)
	CELL_LIB=$(CELL_LIB) yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

build/seq/kr_seq_cells.spice: build/seq/kr_seq.json scripts/cells_to_spice.py | $(VENV)/bin/python
	$(PYTHON) scripts/cells_to_spice.py $< $(CELL_SPICE) --top kr_seq --name kr_seq_cells --output $@

# LAYOUT
.PHONY: layout layout-picture
layout: build/gds/kr_amp.gds

build/gds/kr_amp.gds: layout/kr_amp.py spice/kr_amp.spice
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/kr_amp.py

layout-picture: build/gds/kr_amp.gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/kr_amp_png.py

# EXTRACTION
.PHONY: extract
extract: build/extracted_own/kr_amp.spice

build/extracted_own/kr_amp.spice: build/gds/kr_amp.gds spice/kr_amp.spice scripts/extract_kr_amp.py | $(VENV)/bin/python
	$(PYTHON) scripts/extract_kr_amp.py --gds $< --schematic spice/kr_amp.spice --output $@

# TESTS
test: build pytest signoff

# pytest lives in a virtual environment of its own, so a fresh machine needs only python3-venv
$(VENV)/bin/python:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest

pytest: $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

seq-sim: build/rtl/kr_seq_tb.vvp
	vvp -n $<

build/rtl/kr_seq_tb.vvp: $(RTL) tests/rtl/kr_seq_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL) tests/rtl/kr_seq_tb.sv

seq-flow:
	bash scripts/seq_flow.sh

# MAIN JOB
burst: build
	signoff sim signoff/kadrail.toml burst --corner tt

clean:
	rm -rf build
