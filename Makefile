PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pha.toml
RATIO_RUN := build/signoff/pha.sim.range_ratio/spec/range_ratio/tt

.PHONY: all rtl stimulus range-ratio chain test signoff clean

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

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
