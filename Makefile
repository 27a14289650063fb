# adbank build

PYTHON ?= python3
CELLS := adbank_out_std
PORTS_adbank_out_std := A PAD IOVDD IOVSS VDD VSS

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all layout lef verilog views extract signoff test clean

all: layout views extract

layout: $(GDS)

build/gds/%.gds: adbank/slice.py adbank/pcells.py adbank/layers.py
	$(PYTHON) -m adbank.slice build/gds $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds adbank/lef.py
	$(PYTHON) -m adbank.lef $< $* "$(PORTS_$*)" $@

verilog: $(VERILOG)

build/verilog/%.v: adbank/verilog.py
	$(PYTHON) -m adbank.verilog build/verilog $*

# copy the rebuilt views over the committed ones
views: lef verilog
	mkdir -p lef verilog
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/adbank.toml
	signoff extract signoff/adbank.toml $*

signoff: layout lef verilog
	signoff run signoff/adbank.toml

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
