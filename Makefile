# Skomon

CONFIG := signoff/skomon.toml
CORNER ?= tt
BENCHES := ref level_shifter dac_lin balance compliance amp_loop buf_loop window wake sine supply failsafe supervisor brownout pd_electrode loads pdcut model model_dac logic

.PHONY: all setup rtl test signoff $(BENCHES) corners crossings layout layout-png plots flow clean model-dnl model-loads model-spectrum balance-chain holds model-params

all: rtl

# Install the test runner; the EDA tools come with the machine
setup:
	for tool in signoff ngspice iverilog vvp openroad yosys; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	test -f "$$FLOW_HOME/Makefile" || { echo "missing OpenROAD-flow-scripts: set FLOW_HOME"; exit 1; }
	python3 -m pip install --quiet --disable-pip-version-check pytest \
	  || python3 -m pip install --quiet --disable-pip-version-check --break-system-packages pytest

rtl: build/rtl/skomon_seq.vvp

# Draw the DAC core with a Python that has the klayout module
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/dac_core.py build/gds/dac_core.gds

# Plot the DAC core into doc/dac_core_layout.png with make layout-png
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/dac_core.gds doc/dac_core_layout.png

build/rtl/skomon_seq.vvp: rtl/skomon_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: rtl
	python3 -m pytest -q tests

signoff: rtl layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# One bench at one corner: make sine CORNER=slow_cold
$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Every bench at every corner, one after another
corners: rtl layout
	for corner in tt slow_cold fast_hot; do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Sequencer through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh build/flow

clean:
	rm -rf build

# Shortest benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_bcs ff_wcs vddl_1v08_vdd_3v6 vddl_1v32_vdd_3v0
CROSSING_BENCHES := ref level_shifter dac_lin amp_loop buf_loop window wake failsafe

crossings: rtl layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --out build/crossings/$$corner --samples 0 -j 4 | tee build/crossings/$$corner.log || exit 1; \
	done

# Datasheet plots from fresh runs of wake, ref, eight dac_lin samples and a sine, outside CI
plots: rtl layout
	python3 -m pip install --quiet --disable-pip-version-check matplotlib \
	  || python3 -m pip install --quiet --disable-pip-version-check --break-system-packages matplotlib
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(CONFIG) ref wake --corner $$corner --samples 0 -j 2 --out build/plots/$$corner || exit 1; \
	done
	signoff sim $(CONFIG) dac_lin --corner tt --samples 8 -j 2 --out build/plots/dac_lin || exit 1
	signoff sim $(CONFIG) sine --corner tt --samples 0 --out build/plots/sine || exit 1
	python3 benches/plots.py build/plots doc

# Lean balance bench against the whole chain on four tt samples, outside CI
balance-chain: rtl layout
	signoff sim benches/chain.toml balance balance_chain --corner tt --samples 4 --seed 1 -j 2 --out build/chain
	grep -H "^range" build/chain/spec/balance*/tt_sample_*/post.log

# Wake-up against the power-down time after power-up and after an open electrode,
# outside CI
HOLDS := 5u,25u,50u,75u,100u,125u,150u,200u

holds: rtl layout
	signoff sim benches/holds.toml holds --corner tt,slow_cold,fast_hot --samples 0 --at hold=$(HOLDS) -j 2 --out build/holds
	grep -H "settle_us\|error" build/holds/spec/holds/*/post.log

# Records from the real-number model, outside CI
model-dnl: layout
	python3 benches/model/records.py dnl

model-loads:
	python3 benches/model/records.py loads
	python3 benches/model/plot_loads.py doc/records/model_loads.txt doc/model_loads.png

model-spectrum:
	python3 benches/model/records.py spectrum
	python3 benches/model/plot_spectrum.py doc/records/model_spectrum.txt doc/spectrum.png

# Model parameter files of every corner into rtl/params, from the blocks, outside CI
MODEL_CORNERS := tt slow_cold fast_hot

model-params: layout
	mkdir -p rtl/params
	for corner in $(MODEL_CORNERS); do \
	  signoff sim benches/model/parameters.toml model_parameters --corner $$corner --samples 0 \
	    --out build/model_params/$$corner || exit 1; \
	  cp build/model_params/$$corner/spec/model_parameters/$$corner/model_parameters.txt rtl/params/$$corner.txt || exit 1; \
	done
