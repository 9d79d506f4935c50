# kalvin-tick build and checks

CELLS := rail_filter ptat_core ptat_gen ota ftoi comparator vco clkgen rotator9 rotator5 toggle
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/kalvin_tick.toml
PYTHON ?= python3

export TMPDIR := /tmp

.PHONY: all netlist cosim sim test unit signoff pending clean

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }

cosim: build/cosim/tick_cosim.vvp

build/cosim/tick_cosim.vvp: rtl/tick_counter.sv cosim/tick_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# whole circuit at tt: fPTAT, power and the counter
sim: all
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) cosim --corner tt

unit: build/tb/tick_counter_tb.vvp
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	vvp -n build/tb/tick_counter_tb.vvp | tee build/tb/tick_counter_tb.log
	grep -q '^tick_counter_tb: 0 failures' build/tb/tick_counter_tb.log

build/tb/tick_counter_tb.vvp: rtl/tick_counter.sv tb/tick_counter_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all unit signoff pending

clean:
	rm -rf build
