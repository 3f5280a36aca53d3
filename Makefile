PYTHON ?= python3
CORNER ?= tt_027C_1v80
RTL := $(sort $(wildcard rtl/*.sv))
COSIM := build/cosim/rangecount_cosim.so
OSDI := build/model/dco.osdi
ANALOG := spice/levels/rangecount_analog.spice
SETTLING := spice/levels/rangecount_settling.spice
# coarse taps, read from the DCO level's thermometer ports
TAPS = $(shell $(PYTHON) -m rangecount.netlist --taps)

.PHONY: tdc-long all setup build cosim osdi netlist lint test logic-reset blocks loop main lock-whole logic-bench logic-params tdc-lock signoff clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: cosim osdi netlist

# d_cosim library of the logic. ngspice 45's Verilator shim shifts a 32-bit int to reach a bit
# of a vector, which corrupts bits 32 and up of the 58-bit output vector, so a copy with 64-bit
# shifts is placed in the build folder, where vlnggen looks first. vlnggen names its output after
# a .v source, so with .sv sources it writes a bare .so, renamed here; -- keeps Verilator's
# options from ngspice.
NGSPICE_SRC := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
cosim: $(COSIM)
$(COSIM): $(RTL) spice/levels/dco.spice
	@test -f $(NGSPICE_SRC)/verilator_shim.cpp || { echo "ngspice's d_cosim sources not found in $(NGSPICE_SRC); ngspice 45 with vlnggen is needed"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cp -r $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/ngspice build/cosim/
	sed 's/(1 << /((uint64_t)1 << /g' $(NGSPICE_SRC)/verilator_shim.cpp > build/cosim/verilator_shim.cpp
	cd build/cosim && ngspice -b -- vlnggen -Wno-fatal -GTAPS=$(TAPS) --top-module rangecount_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

osdi: $(OSDI)
$(OSDI): model/dco.va
	mkdir -p build/model
	openvaf $< -o $@

# the analog top levels are generated from the tap count; the settling run's level also copies
# sections of dco_head and div_counter and takes gate loads from the ring and divider
netlist: $(ANALOG) $(SETTLING)
$(ANALOG) $(SETTLING) &: rangecount/netlist.py spice/levels/dco.spice spice/levels/divider.spice $(wildcard spice/*.spice)
	$(PYTHON) -m rangecount.netlist

lint:
	verilator --lint-only -Wall --top-module rangecount_cosim $(RTL)

test: build
	$(PYTHON) -m pytest -q

# the logic's reset test in Icarus, as sign-off runs it
logic-reset:
	$(PYTHON) -m rangecount.logic_reset

# one bench at one corner, outside signoff
blocks: build
	$(PYTHON) -m rangecount.bench blocks --corner $(CORNER)

loop: build
	$(PYTHON) -m rangecount.bench loop --every-corner --corner $(CORNER)

# the main job: the loop at the typical corner with its plots
main: setup build
	$(PYTHON) -m rangecount.bench loop --corner tt_027C_1v80 --plots doc/plots

# the whole transistor lock run in place of the two runs, about 90 minutes of CPU a corner
lock-whole: build
	$(PYTHON) -m rangecount.bench loop --whole --corner $(CORNER) --plots build/plots/$(CORNER)

# the logic's self-checking bench around the behavioural model, two ngspice runs at a time
logic-bench: build
	$(PYTHON) -m rangecount.logic_bench

# the logic bench's parameters from the fitted note line of a blocks bench log at tt, for example
# make logic-params LOG=build/signoff/.../run.log RUN="sign-off run of 7fb16bc"
logic-params:
	$(PYTHON) -m rangecount.logic_bench --params-from $(LOG) \
		--made-by "rangecount.bench blocks, tt_027C_1v80, $(RUN), fitted note line"

# the model's cold start at N = 12 fitted to short TDC, DCO, divider and retime runs, the command
# of the fault tdc_lead_swapped (about 3 minutes on two cores at tt)
# the TDC bench with consecutive windows of 10 to 19 ns, left out of sign-off for its CPU time
tdc-long: build
	$(PYTHON) -m rangecount.tdc_bench --corner $(CORNER)

tdc-lock: build
	$(PYTHON) -m rangecount.tdc_lock --corner $(CORNER)

signoff: build
	signoff run signoff/rangecount.toml

clean:
	rm -rf build
