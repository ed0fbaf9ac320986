PYTHON ?= python3
CONFIG := signoff/atalockin.toml
CORNER ?= tt

.PHONY: all rtl flow plots layout pictures sim bench unit test mismatch crossings lockin_sweep clean

all: rtl

# CLOCK GENERATOR MODEL
rtl: build/clockgen/clockgen.vvp

build/clockgen/clockgen.vvp: rtl/clockgen.sv rtl/clockgen_cosim.sv
	mkdir -p build/clockgen
	iverilog -g2012 -o $@ rtl/clockgen_cosim.sv rtl/clockgen.sv

# DIGITAL FLOW
# The clock generator through the stock OpenROAD flow into build/flow/clockgen,
# then its figures (route violations, worst setup and hold slack) and size.
flow:
	sh flow/clockgen/run.sh
	$(PYTHON) -m measure.flow build/flow/clockgen
	$(PYTHON) -m measure.flow build/flow/clockgen --summary

# LAYOUT
# The drawn leaves of the core into build/gds. The pictures in doc are
# committed and remade by make pictures.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LEAVES ?= input_pair,cf_bank,demodulator
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw.py -rd cells=$(LEAVES) -rd pictures=0

pictures:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw.py -rd cells=$(LEAVES) -rd pictures=1

# Every configuration that simulates lists the three leaves with their GDS.
GDS := build/gds/input_pair.gds build/gds/cf_bank.gds build/gds/demodulator.gds

build/gds/%.gds: layout/%.py layout/draw.py layout/kit.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw.py -rd cells=$* -rd pictures=0

# SIMULATION
sim: rtl $(GDS)
	signoff sim $(CONFIG) function --corner $(CORNER)

bench: rtl $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SWEEPS BEYOND CI
# Results go into the design notes, misses too.
mismatch: rtl $(GDS)
	signoff sim $(CONFIG) zero_input --corner tt --samples 30 --out build/sweeps/mismatch

CROSSING_BENCHES ?= swing_window charge_amp_loop integrator_loop servo_loop sense_amp remodulator_block error_a_res
CROSSING_CORNERS ?= ss_cold_fast_passives,ff_hot_low,ff_hot_low_slow_passives,ff_hot_low_slow_res_9u,ff_hot_low_slow_res_11u,ff_hot_low_fast_res_9u,ff_hot_low_fast_res_11u
crossings: rtl $(GDS)
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
		--corner $(CROSSING_CORNERS) --out build/sweeps/crossings

lockin_sweep: rtl $(GDS)
	signoff sim benches/sweeps.toml lockin_sweep --corner tt,slow_cold,fast_hot \
		--at f0=200k,2meg --at range_first=0,1 --out build/sweeps/lockin
	signoff sim benches/sweeps.toml lockin_plant --corner tt,slow_cold,fast_hot \
		--at f0=200k,1meg,2meg --at range_first=0,1 --out build/sweeps/plant

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration in signoff runs whole, and a failed one fails the target
# after the others have run.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: rtl layout unit
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# MODEL
# The real-number model of the loop, its testbench, and its sweeps beyond
# CI. model_sweep runs the block decks at every corner and leaves one plain
# table in build/sweeps/model/loop_error.txt.
.PHONY: model model_tb model_sweep
model: build/model/atalockin.vvp

build/model/atalockin.vvp: model/atalockin.sv
	mkdir -p build/model
	iverilog -g2012 -s atalockin_run -o $@ model/atalockin.sv

model_tb: model/atalockin.sv model/atalockin_tb.sv
	mkdir -p build/model
	iverilog -g2012 -s atalockin_tb -o build/model/atalockin_tb.vvp model/atalockin.sv model/atalockin_tb.sv
	vvp -n build/model/atalockin_tb.vvp | tee build/model/atalockin_tb.log
	grep -q "^failures = 0$$" build/model/atalockin_tb.log

model_sweep: rtl $(GDS)
	signoff sim benches/model_sweeps.toml model_sweep --corner tt,slow_cold,fast_hot -j 2 --out build/sweeps/model
	$(PYTHON) -m measure.model gather --dir build/sweeps/model

# DATASHEET CURVES
# From the model sweep and the run folders that make test leaves.
plots:
	$(PYTHON) doc/plots.py --runs build/signoff/atalockin/spec --model build/sweeps/model/loop_error.txt --out doc
