# Skomon

CONFIG := signoff/skomon.toml
CORNER ?= tt
BENCHES := ref level_shifter dac_lin balance compliance amp_loop buf_loop window wake sine supply failsafe

.PHONY: all setup rtl test signoff $(BENCHES) corners clean

all: rtl

# Install the test runner; the EDA tools come with the machine
setup:
	for tool in signoff ngspice iverilog; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	python3 -m pip install --quiet --disable-pip-version-check pytest \
	  || python3 -m pip install --quiet --disable-pip-version-check --break-system-packages pytest

rtl: build/rtl/skomon_seq.vvp

build/rtl/skomon_seq.vvp: rtl/skomon_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# One bench at one corner: make sine CORNER=slow_cold
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Every bench at every corner, one after another
corners: rtl
	for corner in tt slow_cold fast_hot; do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
