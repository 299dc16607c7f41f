PYTHON ?= python3
CORNER ?= tt
JOBS ?= 2
BUILD := build/rtl
IVERILOG := iverilog -g2012

SETUP := build/setup.done

.PHONY: all setup rtl tdc tables test signoff crossings mismatch clean

all: rtl

# python packages of the measurements and tests, installed once per checkout
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

rtl: $(SETUP) $(BUILD)/search.vvp $(BUILD)/search_locked.vvp

$(BUILD)/search.vvp: rtl/search.sv benches/cosim/search_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -s search_cosim -o $@ $^

$(BUILD)/search_locked.vvp: rtl/search.sv benches/cosim/search_locked_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -s search_locked_cosim -o $@ $^

circuit/lector.sp: tools/gen_lector.py
	$(PYTHON) $<

tdc: rtl
	$(PYTHON) -m lector.tdc --corner $(CORNER)

tables: $(SETUP)
	$(PYTHON) tools/devtables.py

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/dline.toml
	signoff run signoff/lector.toml

# outside CI: the shortest bench of each block at the crossings of the ranges, on the extracted line
crossings: rtl layout
	signoff extract signoff/dline.toml dline
	$(PYTHON) -m lector.crossings --jobs $(JOBS) --line build/extracted/dline.spice

# outside CI: eight mismatch seeds at tt of the line, the pump's mid tap and the register, on the extracted line
mismatch: rtl layout
	signoff extract signoff/dline.toml dline
	$(PYTHON) -m lector.mismatch --seeds 1-8 --jobs $(JOBS) --line build/extracted/dline.spice

clean:
	rm -rf build

# the drawn delay line; phony, so that a changed size table is never checked against a stale GDS
.PHONY: layout
layout: $(SETUP)
	$(PYTHON) layout/dline.py build/layout/dline.gds

# the search logic through the kit's stock OpenROAD flow
.PHONY: flow
flow: $(SETUP)
	$(PYTHON) -m lector.flow

# the search logic's self-checking bench around the model, and its reset test, in Icarus
.PHONY: logic
logic: $(SETUP)
	$(PYTHON) -m lector.logic

# the model bench at one corner by hand, on the extracted line
.PHONY: model
model: $(SETUP) layout
	signoff extract signoff/dline.toml dline
	$(PYTHON) -m lector.model --corner $(CORNER) --line build/extracted/dline.spice
