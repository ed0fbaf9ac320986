PYTHON ?= python3
CONFIG := signoff/atalockin.toml
CORNER ?= tt

.PHONY: all rtl sim bench unit test clean

all: rtl

# CLOCK GENERATOR MODEL
rtl: build/clockgen/clockgen.vvp

build/clockgen/clockgen.vvp: rtl/clockgen.sv rtl/clockgen_cosim.sv
	mkdir -p build/clockgen
	iverilog -g2012 -o $@ rtl/clockgen_cosim.sv rtl/clockgen.sv

# SIMULATION
sim: rtl
	signoff sim $(CONFIG) function --corner $(CORNER)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

test: rtl unit
	signoff run $(CONFIG)

clean:
	rm -rf build
