# adbank build

CELLS := adbank_out_std
PORTS_adbank_out_std := A PAD IOVDD IOVSS VDD VSS

# project environment
BASE_PYTHON ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
ENV_READY := $(VENV)/.requirements

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
DATASHEETS := $(CELLS:%=build/doc/%.rst)
PLOTS := $(CELLS:%=build/doc/%_delay.svg)

.PHONY: all env layout lef verilog views extract datasheet signoff test clean

# every target but views writes only under build/ and the environment
all: layout lef verilog extract datasheet

env: $(ENV_READY)

# create the environment when it is missing or requirements.txt has changed
$(ENV_READY): requirements.txt
	if cmp -s requirements.txt $@; then touch $@; else \
	    $(BASE_PYTHON) -m venv $(VENV) && \
	    $(PYTHON) -m pip install -q -r requirements.txt && \
	    cp requirements.txt $@; fi

layout: $(GDS)

build/gds/%.gds: adbank/slice.py adbank/pcells.py adbank/layers.py $(ENV_READY)
	$(PYTHON) -m adbank.slice build/gds $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds adbank/lef.py $(ENV_READY)
	$(PYTHON) -m adbank.lef $< $* "$(PORTS_$*)" $@

verilog: $(VERILOG)

build/verilog/%.v: adbank/verilog.py $(ENV_READY)
	$(PYTHON) -m adbank.verilog build/verilog $*

# copy the rebuilt views and datasheets over the committed ones, on purpose only
views: lef verilog datasheet
	mkdir -p lef verilog doc
	cp $(LEF) lef/
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) $(PLOTS) doc/

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/adbank.toml
	signoff extract signoff/adbank.toml $*

datasheet: $(DATASHEETS)

# one run writes both the datasheet and its delay plot
build/doc/%.rst build/doc/%_delay.svg: build/extracted/%.spice cells/%.spice adbank/datasheet.py adbank/spice.py \
		signoff/adbank.limits.toml $(ENV_READY)
	$(PYTHON) -m adbank.datasheet $* build/doc

signoff: all
	signoff run signoff/adbank.toml

test: $(ENV_READY)
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
