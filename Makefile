# BLANS: the whole amplifier at typical, the tests, and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/sequencer_cosim.vvp
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUTS := build/layout/lna_core.gds build/layout/bank.gds
MODEL := build/model/blans.osdi
RECORD_CORNERS ?= tt

.PHONY: all rtl logic layout rules pictures plots test signoff tables select crossings mismatch flow model model-record rc-record tables-rc

all: rtl
	signoff sim signoff/blans.toml whole extract --corner tt --samples 0

rtl: $(VVP)

$(VVP): rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# the sequencer's self-checking bench and reset test
logic:
	$(PYTHON) benches/logic.py

layout: $(LAYOUTS)

# The kit's PCell library writes preprocessed modules under fixed names in the temp folder and removes them,
# so klayout runs that share it, as the fault builds do, can delete each other's. Each run gets its own.
build/layout/%.gds: layout/%.py layout/drawing.py
	mkdir -p build/layout
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r $< -rd output=$@; status=$$?; rm -rf $$tmp; exit $$status

# committed pictures of the layouts
pictures: layout
	for gds in $(LAYOUTS); do tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r layout/picture.py -rd gds=$$gds \
		-rd png=doc/$$(basename $$gds .gds).png; status=$$?; rm -rf $$tmp; [ $$status -eq 0 ] || exit 1; done

# our own measurement of LU.b and the wide-line space rules
rules: layout
	$(PYTHON) layout/measure_rules.py $(LAYOUTS)

# wire resistance of the drawn bank and core from an RC extraction, tables/rc from it, and the whole amplifier
# with both blocks RC-extracted reading tables/rc at the four corners, outside CI, in build/rc_record
rc-record: layout
	$(PYTHON) layout/rc_record.py

# the tester's tables from the RC netlists that make rc-record leaves under build/rc_record
tables-rc: layout
	$(PYTHON) tables/make_tables.py --rc

# the datasheet's plots in doc/, from one run of the benches that draw them at the four corners
# With --corner, signoff sim also judges the rows held to tt at the other corners, where they miss and make it
# exit 1. We let that status through and stop on any other, and doc/plots.py checks each figure that it draws.
plots: rtl layout
	signoff sim signoff/blans.toml ac noise sp extract settle --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 \
		--out build/datasheet; status=$$?; if [ $$status -gt 1 ]; then exit $$status; fi
	$(PYTHON) doc/plots.py build/datasheet

test: rtl layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) rules
	$(MAKE) signoff

# every configuration, whole; the open items are printed after the verdicts
signoff: rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# the tables come from the extracted core and bank
tables: layout
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/bank.toml bank
	$(PYTHON) tables/make_tables.py --extracted

select:
	$(PYTHON) tables/bank_select.py

# the sequencer through the kit's stock OpenROAD flow, work folders in build/flow
flow:
	$(PYTHON) flow/run_flow.py

# each block's shortest bench at the crossings of the ranges, outside CI; figures in build/crossings/spec
crossings: rtl
	signoff sim crossings/blans.toml ac noise sp power extract whole --corner ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2 --out build/crossings

# extraction error at tt with the kit's mismatch on in one group of devices at a time, outside CI
# The tables come from the extracted core and bank, so the study runs on the netlist that signoff writes for them.
mismatch: layout
	signoff sim signoff/blans.toml extract --corner tt --samples 0 -j 1 --out build/mismatch_netlist
	$(PYTHON) benches/mismatch_study.py --seeds 10 -j 2 --netlist build/mismatch_netlist/spec/extract/tt/cells.spice

model: $(MODEL)

$(MODEL): model/blans.va
	mkdir -p build/model
	openvaf model/blans.va -o $@

# extraction over 2.36 to 2.5 GHz on the model's tester readings, outside CI, with each corner's record.csv in build/model_record/record
model-record: layout
	signoff sim signoff/blans.toml model --corner $(RECORD_CORNERS) --samples 0 -j 2 --out build/model_record
	$(PYTHON) benches/model_record.py --runs build/model_record/spec/model --corners $(RECORD_CORNERS) -j 2 --out build/model_record/record
