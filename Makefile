PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/fukat.toml
CORNER ?= tt

.PHONY: all rtl test check wake signoff cdi step-spread clean

all: rtl

rtl: build/rtl/fukat_wake.vvp

build/rtl/fukat_wake.vvp: rtl/fukat_wake.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

# CI: the tests, then the whole sign-off
check: test
	$(SIGNOFF) run $(CONFIG)

# whole macro waking and slicing the wake pattern
wake: rtl
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

cdi:
	$(PYTHON) scripts/cdi.py --corner tt --jobs 6

step-spread:
	$(PYTHON) scripts/step_spread.py --samples 100 --jobs 6

clean:
	rm -rf build
