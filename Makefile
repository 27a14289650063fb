# adbank build

DRIVERS := adbank_out_std adbank_tri_std
SIGNAL_CELLS := $(DRIVERS) adbank_in
CORE_SUPPLY_CELLS := adbank_vss adbank_vdd
SUPPLY_CELLS := adbank_dvss adbank_dvdd $(CORE_SUPPLY_CELLS)
CELLS := $(SIGNAL_CELLS) $(SUPPLY_CELLS)
KIT_CELLS := sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadIn \
	sg13g2_IOPadIOVdd sg13g2_IOPadIOVss
PORTS_adbank_out_std := A PAD IOVDD IOVSS VDD VSS
PORTS_adbank_tri_std := A EN PAD IOVDD IOVSS VDD VSS
PORTS_adbank_in := PAD Y IOVDD IOVSS VDD VSS
PORTS_adbank_dvss := IOVDD IOVSS VDD VSS
PORTS_adbank_dvdd := IOVDD IOVSS VDD VSS
PORTS_adbank_vss := IOVDD IOVSS VDD VSS
PORTS_adbank_vdd := IOVDD IOVSS VDD VSS
LAYOUT_SOURCES := $(addprefix adbank/,cells.py core.py driver.py receiver.py supply.py frame.py placement.py pcells.py devices.py layers.py)

# the bank, abutted by adbank/bank.py in the order that it states; the slice kinds that it reads
ARRAY := adbank_bank
ARRAY_CELLS := adbank_out_std adbank_dvdd adbank_dvss adbank_vss adbank_vdd adbank_in

# project environment
BASE_PYTHON ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
ENV_READY := $(VENV)/.requirements

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
# No part of the build reads the core supply slices' netlists, and their RC extraction takes about 90 s each,
# so make extracts them only when asked (make build/extracted/adbank_vss.spice, for adbank.supply_resistance and
# adbank.decoupling); signoff's pex extracts them in every run.
EXTRACTED := $(filter-out $(CORE_SUPPLY_CELLS:%=build/extracted/%.spice),$(CELLS:%=build/extracted/%.spice))
CHARACTERISED := $(foreach cell,$(SIGNAL_CELLS),build/char/$(cell).tt.json build/char/$(cell).ss.json)
TYPICAL_LIB := build/lib/adbank_tt_1p20v_3p30v_25c.lib
LIBS := $(TYPICAL_LIB) build/lib/adbank_ss_1p08v_3p00v_125c.lib
DATASHEETS := $(SIGNAL_CELLS:%=build/doc/%.rst)
PLOTS := $(SIGNAL_CELLS:%=build/doc/%_delay.svg)

.PHONY: all env layout abut lef verilog views extract coupling char lib datasheet sizing threshold pairs kit equation bounce signoff test clean

# every target but views writes only under build/ and the environment
all: layout abut lef extract coupling lib verilog datasheet

env: $(ENV_READY)

# create the environment when it is missing or requirements.txt has changed
$(ENV_READY): requirements.txt
	if cmp -s requirements.txt $@; then touch $@; else \
	    $(BASE_PYTHON) -m venv $(VENV) && \
	    $(PYTHON) -m pip install -q -r requirements.txt && \
	    cp requirements.txt $@; fi

layout: $(GDS)

build/gds/%.gds: $(LAYOUT_SOURCES) $(ENV_READY)
	$(PYTHON) -m adbank.cells build/gds $*

# signoff judges the array too, so all builds it
abut: build/gds/$(ARRAY).gds build/cells/$(ARRAY).spice build/cells/$(ARRAY).v

build/gds/$(ARRAY).gds build/cells/$(ARRAY).spice build/cells/$(ARRAY).v build/doc/$(ARRAY).svg &: $(ARRAY_CELLS:%=build/gds/%.gds) $(ARRAY_CELLS:%=cells/%.spice) \
		adbank/bank.py adbank/frame.py adbank/verilog.py $(ENV_READY)
	$(PYTHON) -m adbank.bank build/gds $(ARRAY) --picture build/doc/$(ARRAY).svg

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds adbank/lef.py $(ENV_READY)
	$(PYTHON) -m adbank.lef $< $* "$(PORTS_$*)" $@

verilog: $(VERILOG)

build/verilog/%.v: adbank/verilog.py adbank/liberty.py $(TYPICAL_LIB) $(ENV_READY)
	$(PYTHON) -m adbank.verilog build/verilog $*

# copy the rebuilt views and datasheets over the committed ones, on purpose only
views: lef verilog lib datasheet abut
	mkdir -p lef verilog lib doc
	cp $(LEF) lef/
	cp $(VERILOG) verilog/
	cp $(LIBS) lib/
	cp $(DATASHEETS) $(PLOTS) build/doc/$(ARRAY).svg doc/

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/adbank.toml
	signoff extract signoff/adbank.toml $*

# shifter nets against the nets that switch the other way, read from the extracted drivers
coupling: $(DRIVERS:%=build/extracted/%.spice) adbank/coupling.py $(ENV_READY)
	$(PYTHON) -m adbank.coupling $(DRIVERS)

char: $(CHARACTERISED)

# both corners of a cell come from one run; JOBS limits its processes
build/char/%.tt.json build/char/%.ss.json: build/extracted/%.spice adbank/characterise.py adbank/spice.py \
		signoff/adbank.limits.toml $(ENV_READY)
	$(PYTHON) -m adbank.characterise $(if $(JOBS),--jobs $(JOBS)) $*

lib: $(LIBS)

$(LIBS) &: $(CHARACTERISED) adbank/liberty.py adbank/frame.py
	$(PYTHON) -m adbank.liberty build/lib

datasheet: $(DATASHEETS)

# one run writes both the datasheet and its delay plot
build/doc/%.rst build/doc/%_delay.svg: build/extracted/%.spice cells/%.spice adbank/datasheet.py \
		adbank/input_datasheet.py adbank/spice.py signoff/adbank.limits.toml $(ENV_READY)
	$(PYTHON) -m adbank.datasheet $* build/doc

# the driver sheets give the count of the committed pair study, refused once a layout that it ran has changed
$(DRIVERS:%=build/doc/%.rst): studies/pairs.toml $(GDS)

# the input sheet reads its Liberty tables back
build/doc/adbank_in.rst build/doc/adbank_in_delay.svg: $(LIBS)

# bounce sizing run on the schematic and on the extracted netlist, then the taper trials, only when asked for;
# copy build/doc/sizing_trials.rst into doc/ after a change to a driver
sizing: $(ENV_READY) $(EXTRACTED) $(GDS)
	$(PYTHON) -m adbank.bench benches/bounce_sizing.sp adbank_out_std --schematic
	$(PYTHON) -m adbank.bench benches/bounce_sizing.sp adbank_out_std
	$(PYTHON) -m adbank.sizing $(if $(JOBS),--jobs $(JOBS)) build/doc

# threshold study of adbank_in over its n/p ratio and IOVDD, only when asked for, on JOBS processes at most
threshold: $(ENV_READY) build/extracted/adbank_in.spice build/gds/adbank_in.gds
	$(PYTHON) -m adbank.threshold $(if $(JOBS),--jobs $(JOBS)) build/doc

# drivers per supply pair on the extracted slices, only when asked for, on JOBS processes at most;
# copy build/doc/pairs.rst into doc/ and build/doc/pairs.toml into studies/ after a change to a driver
pairs: $(ENV_READY) $(GDS) $(EXTRACTED) $(CHARACTERISED)
	$(PYTHON) -m adbank.pair $(if $(JOBS),--jobs $(JOBS)) build/doc

# the bounce page, only when asked for: the convergence runs of both judged benches at each corner's step and at
# half of it, on JOBS processes at most, then the page from them and the last make signoff
bounce: $(ENV_READY) build/extracted/$(ARRAY).spice
	$(PYTHON) -m adbank.bounce_page converge build/bounce $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m adbank.bounce_page page build/doc --convergence build/bounce

build/extracted/$(ARRAY).spice: build/gds/$(ARRAY).gds build/cells/$(ARRAY).spice signoff/adbank.toml
	signoff extract signoff/adbank.toml $(ARRAY)

# the bounce equation study, only when asked for: equation (3) of the report beside the pair page's runs and the
# bank's runs of the last make signoff, with edge times from the characterisation
equation: $(ENV_READY) $(CHARACTERISED) $(GDS) build/gds/$(ARRAY).gds
	$(PYTHON) -m adbank.bounce_equation build/doc

# the kit's cells extracted from its GDS under PDK_ROOT and set beside adbank's, only when asked for;
# copy build/doc/kit_comparison.rst and build/doc/kit_delay.svg into doc/ after a change to a cell
kit: $(ENV_READY) $(EXTRACTED) $(KIT_CELLS:%=build/kit/extracted/%.spice)
	$(PYTHON) -m adbank.kit study $(if $(JOBS),--jobs $(JOBS)) build/doc

build/kit/sg13g2_io.spice: adbank/kit.py $(ENV_READY)
	$(PYTHON) -m adbank.kit schematic $@

build/kit/extracted/%.spice: build/kit/sg13g2_io.spice signoff/kit.toml
	signoff extract signoff/kit.toml $* --to build/kit/extracted --out build/kit/log/$*

signoff: all
	signoff run signoff/adbank.toml

# list the slowest tests, so that a growing one is seen before the stage outgrows its budget
test: $(ENV_READY)
	$(PYTHON) -m pytest -v --durations=10 tests

clean:
	rm -rf build
