PYTHON ?= python3
CORNER ?= tt_027C_1v80
RTL := $(sort $(wildcard rtl/*.sv))
COSIM := build/cosim/rangecount_cosim.so
OSDI := build/model/dco.osdi
ANALOG := spice/levels/rangecount_analog.spice

.PHONY: all setup build cosim osdi netlist lint test blocks loop main signoff clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: cosim osdi netlist

# d_cosim library of the logic; vlnggen names its output after a .v source, so with .sv
# sources it writes a bare .so, renamed here; -- keeps Verilator's options from ngspice
cosim: $(COSIM)
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b -- vlnggen -Wno-fatal --top-module rangecount_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

osdi: $(OSDI)
$(OSDI): model/dco.va
	mkdir -p build/model
	openvaf $< -o $@

# the analog top level is generated from the tap count
netlist: $(ANALOG)
$(ANALOG): rangecount/netlist.py
	$(PYTHON) -m rangecount.netlist

lint:
	verilator --lint-only -Wall --top-module rangecount_cosim $(RTL)

test: build
	$(PYTHON) -m pytest -q

# one bench at one corner, outside signoff
blocks loop: build
	$(PYTHON) -m rangecount.bench $@ --corner $(CORNER)

# the main job: the loop at the typical corner with its plots
main: setup build
	$(PYTHON) -m rangecount.bench loop --corner tt_027C_1v80 --plots doc/plots

signoff: build
	signoff run signoff/rangecount.toml

clean:
	rm -rf build
