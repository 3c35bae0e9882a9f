PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pha.toml
RATIO_RUN := build/signoff/pha.sim.range_ratio/spec/range_ratio/tt

.PHONY: all rtl stimulus range-ratio chain chain-plot test signoff clean

all: rtl

rtl: build/rtl/pha_seq.vvp

build/rtl/pha_seq.vvp: rtl/pha_seq.sv rtl/pha_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# generated stimulus, committed with benches/stimulus.py
stimulus:
	$(PYTHON) benches/stimulus.py

# typical range ratio, committed as benches/range_ratio.json
range-ratio: rtl
	$(SIGNOFF) sim $(CONFIG) range_ratio --corner tt
	$(PYTHON) benches/readings.py range_ratio --dir $(RATIO_RUN) --write benches/range_ratio.json

# the whole circuit at typical, with its five readings
chain: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

# waveforms of the chain bench at typical, committed as doc/chain_tt.png
# signoff sim exits 1 on a missed row; the waveforms are wanted all the same
chain-plot: rtl
	-$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0 --out build/signoff/plot
	$(PYTHON) doc/plot_chain.py build/signoff/plot/spec/chain/tt doc/chain_tt.png

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
