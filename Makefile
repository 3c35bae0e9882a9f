PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pha.toml
RATIO_RUN := build/signoff/ratio
MISMATCH_RUN := build/signoff/mismatch
CROSSINGS_RUN := build/signoff/crossings
JOBS ?= 8
CROSSINGS := ss_cold_bcs,ff_hot_low,ff_hot_wcs,ff_hot_wcs_low,ss_bcs,tt_cold,tt_hot
CROSSING_BENCHES := impedance clamp stability startup peaking droop

.PHONY: all rtl stimulus range-ratio chain chain-plot mismatch-table crossings test signoff clean

all: rtl

rtl: build/rtl/pha_seq.vvp

build/rtl/pha_seq.vvp: rtl/pha_seq.sv rtl/pha_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# generated stimulus, committed with benches/stimulus.py
stimulus:
	$(PYTHON) benches/stimulus.py

# typical range ratio, committed as benches/range_ratio.json
# the run's own rows compare with the old constant and miss when it is stale,
# so their verdict is not what this target acts on
range-ratio: rtl
	-$(SIGNOFF) sim $(CONFIG) range_ratio --corner tt --out $(RATIO_RUN)
	$(PYTHON) benches/readings.py range_ratio --dir $(RATIO_RUN)/spec/range_ratio/tt --write benches/range_ratio.json

# the whole circuit at typical without mismatch, with its five readings
chain: rtl
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0

# waveforms of the chain bench at typical, committed as doc/chain_tt.png
# signoff sim exits 1 on a missed row; the waveforms are wanted all the same
chain-plot: rtl
	-$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0 --out build/signoff/plot
	$(PYTHON) doc/plot_chain.py build/signoff/plot/spec/chain/tt doc/chain_tt.png

# mismatch breakdown of both channels' gains, 8 samples at one corner
CORNER ?= tt
mismatch-table:
	$(SIGNOFF) sim $(CONFIG) mismatch --corner $(CORNER) --samples 8 -j 8 --out $(MISMATCH_RUN)
	$(PYTHON) benches/mismatch_table.py $(MISMATCH_RUN)/spec/mismatch --corner $(CORNER)

# each block's short benches at the crossings, recorded in doc/crossings.rst;
# a missed row is part of the record, so the table is printed either way
crossings: rtl
	-$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(CROSSINGS_RUN)
	cat $(CROSSINGS_RUN)/spec/table.md

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/pha_hgcore.toml

clean:
	rm -rf build

# drawn high-gain core: Magic from the kit's generators, then the resistor layers
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout layout-plot

layout:
	rm -rf build/layout/magic
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/pha_hgcore.tcl < /dev/null > magic.log 2>&1
	$(KLAYOUT_PYTHON) layout/resistor_layers.py build/layout/magic/pha_hgcore_magic.gds build/layout/pha_hgcore.gds

# picture of the drawn layout, committed as doc/pha_hgcore_layout.png
layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/pha_hgcore.gds -rd png=doc/pha_hgcore_layout.png
