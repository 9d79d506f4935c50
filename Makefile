# kalvin-tick build and checks

CELLS := rail_filter ptat_core ptat_gen ota ftoi comparator vco clkgen clkgen_ptat rotator9 rotator5 toggle
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/kalvin_tick.toml
PYTHON ?= python3

export TMPDIR := /tmp

# a sweep's figures go through tee, whose status must not hide a failed run
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# simulations run at once by the sweeps below, which are too long for CI and are recorded in doc/
JOBS ?= 4

.PHONY: all netlist layout plots picture cosim model sim test unit counter flow signoff pending run-times mismatch copy-ratios model-sc lockin crossings crossings-loop inject-unfiltered settle-no-presets clean

all: netlist layout cosim model build/bench/kalvin_tick_logic.spice

netlist: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }

# Magic runs in build/gds, so any file it leaves stays there
layout: build/gds/ptat_core.gds

build/gds/ptat_core.gds: layout/ptat_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ptat_core.tcl > ptat_core.log 2>&1 \
		|| { cat ptat_core.log; exit 1; }
	@test -s $@ || { echo "no GDS written by layout/ptat_core.tcl"; exit 1; }

# the datasheet's curves from a whole signoff run's values (needs matplotlib; not run by CI)
VALUES ?= build/signoff/kalvin_tick/spec/values.csv
plots:
	@test -n "$(RUN)" || { echo "name the run whose values these are: make plots RUN='CI of <commit>'"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py $(VALUES) --run "$(RUN)" --out doc

picture: doc/ptat_core_layout.png

doc/ptat_core_layout.png: build/gds/ptat_core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

cosim: build/cosim/tick_cosim.vvp

# the model's trim and reading, run by the model bench on each corner's parameters
model: build/model/kalvin_tick_accuracy.vvp

build/model/kalvin_tick_accuracy.vvp: model/kalvin_tick_model.sv model/kalvin_tick_accuracy.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/cosim/tick_cosim.vvp: rtl/tick_counter.sv cosim/tick_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# whole circuit at tt: fPTAT, power and the counter
sim: all
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) cosim --corner tt

unit: build/tb/tick_counter_tb.vvp build/model/kalvin_tick_accuracy.vvp
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	vvp -n build/tb/tick_counter_tb.vvp | tee build/tb/tick_counter_tb.log
	grep -q '^tick_counter_tb: 0 failures' build/tb/tick_counter_tb.log

build/tb/tick_counter_tb.vvp: rtl/tick_counter.sv tb/tick_counter_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# The counter's Icarus benches as signoff's counter bench runs them: the self-checking bench
# around the model's clock source at WINDOW_LOG2 = 14, 10 and 6, and the reset test
# (failures = N, unknown_outputs = N). Builds and logs in build/counter.
counter:
	$(PYTHON) scripts/counter_bench.py --out build/counter

# The stock OpenROAD flow on tick_counter, as signoff's flow bench runs it: slack at the slow
# and fast corners and the detailed-route violations. Work and results in build/flow.
flow:
	bash flow/run.sh

# Bench copy of the top level for the whole-loop benches (loop, cosim, settle, line, inject):
# the sequencer leaves give way to their logic views (spice/sequencer_logic.spice), which
# benches/blocks/sequencers.sp holds to the transistor leaves at every corner. The loop
# bench's power figure therefore carries the views' supply current (doc/rotation.md).
build/bench/kalvin_tick_logic.spice: spice/kalvin_tick.spice
	@mkdir -p $(@D)
	sed -e 's/ \(rotator9\|rotator5\|toggle\)$$/ \1_logic/' -e 's/^\(\.subckt\|\.ends\) kalvin_tick/&_logic/' $< > $@
	@test $$(grep -c ' \(rotator9\|rotator5\|toggle\)_logic$$' $@) -eq 3 || { echo "not every sequencer became its logic view in $@"; exit 1; }

# Bench-only copy of the top level with the rail filter bypassed, for finding where supply
# injection rectifies. Every block then sits on VDD itself.
build/bench/kalvin_tick_unfiltered.spice: build/bench/kalvin_tick_logic.spice
	@mkdir -p $(@D)
	sed -e '/^xfilter /d' -e 's/vdd_core/VDD/g' -e 's/^\(\.subckt\|\.ends\) kalvin_tick_logic/\1 kalvin_tick_unfiltered/' $< > $@

# block benches at the crossings of process, supply, temperature and passives (doc/crossings.md)
CROSSING_BENCHES := ptat_start ota_loop ptat_gen_op ftoi_gain vco_tune clkgen_check rail_filter_check
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh
crossings: all
	signoff sim char/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/crossings | tee build/crossings.log

# Bench-only copy of the top level with ftoi's and the comparator's hold inputs tied low, so
# that the follower gate and VOUT start from the rails (the start-up without its presets).
build/bench/kalvin_tick_no_presets.spice: build/bench/kalvin_tick_logic.spice
	@mkdir -p $(@D)
	sed -e '/^x\(ftoi\|cmp\) /s/ hold / VSS /' -e 's/^\(\.subckt\|\.ends\) kalvin_tick_logic/\1 kalvin_tick_no_presets/' $< > $@
	@test $$(grep -c '^x.* hold\( \|$$\)' $@) -eq 1 || { echo "hold is still wired in $@"; exit 1; }

settle-no-presets: all build/bench/kalvin_tick_no_presets.spice
	signoff sim char/presets.toml settle_no_presets --corner ss_cold --out build/settle_no_presets | tee build/settle_no_presets.log

# the whole loop at the same crossings
crossings-loop: all
	signoff sim char/crossings.toml loop --corner $(CROSSINGS) -j $(JOBS) --out build/crossings_loop | tee build/crossings_loop.log

# ptat_gen and the whole loop under supply injection with the rail filter bypassed, at tt
inject-unfiltered: netlist build/bench/kalvin_tick_unfiltered.spice
	signoff sim char/inject.toml ptat_inject inject_unfiltered --corner tt -j $(JOBS) --out build/inject_unfiltered | tee build/inject_unfiltered.log

signoff: all
	signoff run signoff/ptat_core.toml
	signoff run $(CONFIG)

mismatch: all
	signoff sim char/mismatch.toml loop -j $(JOBS) --out build/mismatch
	$(PYTHON) scripts/trim_error.py build/mismatch/spec/values.csv --markdown | tee build/mismatch/trim_error.md

# copy ratios of the rotated mirrors, held and rotating, 20 samples at 0, 35 and 70 C
copy-ratios: all
	signoff sim char/copy_ratios.toml copy_ratios -j $(JOBS) --out build/copy_ratios | tee build/copy_ratios.log

# the model's blocks clocked, nominal at tt, 0 and 70 C (doc/model.md)
model-sc: all
	signoff sim char/model_sc.toml model_sc -j $(JOBS) --out build/model_sc | tee build/model_sc.log

lockin: all
	signoff sim char/lockin.toml loop -j $(JOBS) --out build/lockin
	$(PYTHON) scripts/lockin_steps.py build/lockin/spec/values.csv | tee build/lockin/steps.txt

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# analysis minutes of each bench in the last signoff run, from the time every deck prints
run-times:
	@find build/signoff/kalvin_tick -name run.log | sort | xargs grep -H 'Total analysis time' \
		| sed -e 's|^build/signoff/kalvin_tick/||' -e 's|/[^/]*/run.log:.*= *| |' \
		| awk '{ minutes[$$1] += $$2 / 60; runs[$$1]++; if ($$2 / 60 > longest[$$1]) longest[$$1] = $$2 / 60 } \
			END { printf "%-40s %5s %9s %9s\n", "bench", "runs", "minutes", "longest"; \
				for (bench in minutes) { printf "%-40s %5d %9.1f %9.1f\n", bench, runs[bench], minutes[bench], longest[bench]; all += minutes[bench] } \
				printf "%-40s %5s %9.1f\n", "all", "", all }'

test: all unit signoff pending

clean:
	rm -rf build
