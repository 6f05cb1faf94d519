PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIG := signoff/fukat.toml
CORNER ?= tt

.PHONY: all rtl test check wake signoff cdi step-spread layout clean

all: rtl

rtl: build/rtl/fukat_wake.vvp

build/rtl/fukat_wake.vvp: rtl/fukat_wake.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

# CI: the tests, then the whole sign-off of the macro and of each drawn cell
check: test layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/fukat_latch.toml

# whole macro waking and slicing the wake pattern
wake: rtl
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

cdi:
	$(PYTHON) scripts/cdi.py --corner tt --jobs 6

step-spread:
	$(PYTHON) scripts/step_spread.py --samples 100 --jobs 6

# drawn core; the PNG is committed, the GDS stays in build/
layout:
	$(KLAYOUT_PYTHON) layout/fukat_core.py --gds build/layout/fukat_latch.gds --png doc/fukat_latch_layout.png

clean:
	rm -rf build
