PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pha.toml
RATIO_RUN := build/signoff/ratio
MISMATCH_RUN := build/signoff/mismatch
CROSSINGS_RUN := build/signoff/crossings
JOBS ?= 8
# the drawn blocks' merged extractions, which every configuration simulates
CORE_NETLIST := build/layout/pha_hgcore_merged.spice
LG_NETLIST := build/layout/pha_csa_lg_merged.spice
NETLISTS := $(CORE_NETLIST) $(LG_NETLIST)
CROSSINGS := ss_cold_bcs,ff_hot_low,ff_hot_wcs,ff_hot_wcs_low,ss_bcs,tt_cold,tt_hot,ff_cold,ff_cold_low,ff_cold_typ,ss_hot
CROSSING_BENCHES := impedance clamp stability startup peaking droop linearity

.PHONY: all rtl stimulus range-ratio chain chain-plot datasheet-plots mismatch-table crossings test signoff clean

all: rtl

# the product's recovery count, and a bench build whose count the acquisition
# benches' short clk bursts run through (benches/stimulus.py, BENCH_RECOVERY)
BENCH_RECOVERY := $(shell sed -n 's/^BENCH_RECOVERY = //p' benches/stimulus.py)

rtl: build/rtl/pha_seq.vvp build/rtl/pha_seq_bench.vvp

build/rtl/pha_seq.vvp: rtl/pha_seq.sv rtl/pha_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/pha_seq_bench.vvp: rtl/pha_seq.sv rtl/pha_seq_cosim.sv benches/stimulus.py
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Ppha_seq_cosim.RECOVERY=$(BENCH_RECOVERY) -o $@ rtl/pha_seq.sv rtl/pha_seq_cosim.sv

# generated stimulus, committed with benches/stimulus.py
stimulus:
	$(PYTHON) benches/stimulus.py

# typical range ratio, committed as benches/range_ratio.json
# the run's own rows compare with the old constant and miss when it is stale,
# so their verdict is not what this target acts on
range-ratio: rtl $(NETLISTS)
	-$(SIGNOFF) sim $(CONFIG) range_ratio --corner tt --out $(RATIO_RUN)
	$(PYTHON) benches/readings.py range_ratio --dir $(RATIO_RUN)/spec/range_ratio/tt --write benches/range_ratio.json

# the whole circuit at typical without mismatch, with its five readings
chain: rtl $(NETLISTS)
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0

# plotting runs in its own environment, with matplotlib from PyPI
PLOT_PYTHON := build/plotenv/bin/python

$(PLOT_PYTHON):
	$(PYTHON) -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib numpy

# waveforms of the chain bench at typical, committed as doc/chain_tt.png and
# doc/pulse_tt.png
# signoff sim exits 1 on a missed row; the waveforms are wanted all the same
chain-plot: rtl $(PLOT_PYTHON) $(NETLISTS)
	-$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0 --out build/signoff/plot
	$(PLOT_PYTHON) doc/plot_chain.py build/signoff/plot/spec/chain/tt doc/chain_tt.png doc/pulse_tt.png

# the datasheet's INL and noise plots, doc/inl.png and doc/noise.png, from
# the last sign-off run of signoff/pha.toml
datasheet-plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plot_datasheet.py build/signoff/pha/spec

# mismatch breakdown of both channels' gains at one corner
CORNER ?= tt
SAMPLES ?= 24
mismatch-table: $(NETLISTS)
	$(SIGNOFF) sim $(CONFIG) mismatch --corner $(CORNER) --samples $(SAMPLES) -j 8 --out $(MISMATCH_RUN)
	$(PYTHON) benches/mismatch_table.py $(MISMATCH_RUN)/spec/mismatch --corner $(CORNER)

# each block's short benches at the crossings, recorded in doc/crossings.rst;
# a missed row is part of the record, so the table is printed either way
crossings: rtl $(NETLISTS)
	-$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(CROSSINGS_RUN)
	cat $(CROSSINGS_RUN)/spec/table.md

# the 1 MIP reading at several delays after 1000 MIP at slow_cold, from which
# the recovery count is set (doc/recovery.rst)
RECOVERY_DELAYS ?= 40,45,50,60
recovery-sweep: rtl $(NETLISTS)
	$(SIGNOFF) sim benches/recovery_sweep.toml recovery_sweep --corner slow_cold --at delay_us=$(RECOVERY_DELAYS) -j 2 --out build/signoff/recovery_sweep
	grep -H recovery_error_mip build/signoff/recovery_sweep/spec/recovery_sweep/*/post.log

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout layout-latchup
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/pha_recovery.toml
	$(SIGNOFF) run signoff/pha_hgcore.toml
	$(SIGNOFF) run signoff/pha_csa_lg.toml

clean:
	rm -rf build

# drawn blocks: Magic from the kit's generators, then the resistor layers;
# Magic extracts the final GDS and the fingers of its netlist are merged into
# the netlist that the configurations simulate. Each block builds in its own
# folders, so make -j2 layout draws both at once.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout layout-hgcore layout-lg layout-plot layout-lg-plot

layout: layout-hgcore layout-lg

# draw, add the resistor layers, extract and merge one block: $(1) is the
# cell, $(2) its folders' prefix under build/layout
define draw_block
	rm -rf build/layout/$(2)magic build/layout/$(1)_merged.spice
	mkdir -p build/layout/$(2)magic
	cd build/layout/$(2)magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$(1).tcl < /dev/null > magic.log 2>&1
	$(KLAYOUT_PYTHON) layout/resistor_layers.py build/layout/$(2)magic/$(1)_magic.gds build/layout/$(1).gds
	rm -rf build/layout/$(2)extract
	mkdir -p build/layout/$(2)extract
	cd build/layout/$(2)extract && CELL=$(1) magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl < /dev/null > magic.log 2>&1
	$(PYTHON) layout/merge_fingers.py build/layout/$(2)extract/$(1)_magic.spice spice/$(1).spice build/layout/$(1)_merged.spice
endef

layout-hgcore:
	$(call draw_block,pha_hgcore,)

layout-lg:
	$(call draw_block,pha_csa_lg,lg_)

$(CORE_NETLIST): layout/pha_hgcore.tcl layout/resistor_layers.py layout/extract.tcl layout/merge_fingers.py spice/pha_hgcore.spice
	$(MAKE) layout-hgcore

$(LG_NETLIST): layout/pha_csa_lg.tcl layout/resistor_layers.py layout/extract.tcl layout/merge_fingers.py spice/pha_csa_lg.spice
	$(MAKE) layout-lg

# every part of each diffusion within 20 um of its tie (LU.a, LU.b): the
# kit's main deck, which the sign-off runs, flags under LU.b only an N+
# diffusion that no part of reaches a tie
.PHONY: layout-latchup
layout-latchup: $(NETLISTS)
	$(KLAYOUT_PYTHON) layout/latchup.py build/layout/pha_hgcore.gds pha_hgcore
	$(KLAYOUT_PYTHON) layout/latchup.py build/layout/pha_csa_lg.gds pha_csa_lg

# wire resistance of the drawn core from one rc extraction, for doc/pha_hgcore_rc.rst
.PHONY: layout-rc
layout-rc: layout-hgcore
	$(SIGNOFF) sim layout/pha_hgcore_rc.toml rc --corner tt --out build/layout_rc

# pictures of the drawn layouts, committed as doc/pha_hgcore_layout.png and
# doc/pha_csa_lg_layout.png
layout-plot: layout-hgcore
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/pha_hgcore.gds -rd png=doc/pha_hgcore_layout.png

layout-lg-plot: layout-lg
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/pha_csa_lg.gds -rd png=doc/pha_csa_lg_layout.png -rd width=1200 -rd height=700

# real-number model: parameters from the model bench at tt, then the long records
MODEL_RUN := build/signoff/model
MODEL_PARAMS := build/model/params_tt.json

.PHONY: model-params model-transfer model-threshold model-rate

model-params: $(MODEL_PARAMS)

$(MODEL_PARAMS): model/bench.py $(wildcard model/blocks/*.sp) model/pha_top_model.sv rtl/pha_seq.sv \
		$(wildcard spice/*.spice) benches/core.inc benches/analog.inc $(NETLISTS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_RUN)
	mkdir -p build/model
	cp $(MODEL_RUN)/spec/model/tt/model_params.json $@

model-transfer: $(MODEL_PARAMS)
	$(PYTHON) model/records.py transfer --params $(MODEL_PARAMS)

model-threshold: $(MODEL_PARAMS) $(PLOT_PYTHON)
	$(PLOT_PYTHON) model/records.py threshold --params $(MODEL_PARAMS) --plot doc/model_threshold.png

model-rate: $(MODEL_PARAMS)
	$(PYTHON) model/records.py rate --params $(MODEL_PARAMS)
