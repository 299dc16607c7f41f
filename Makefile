PYTHON ?= python3
CORNER ?= tt
BUILD := build/rtl
IVERILOG := iverilog -g2012

SETUP := build/setup.done

.PHONY: all setup rtl tdc tables test signoff clean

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

signoff: rtl
	signoff run signoff/lector.toml

clean:
	rm -rf build

.PHONY: layout
layout:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk
	$(PYTHON) layout/dline.py build/layout/dline.gds
