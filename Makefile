# mektrimbias build and runs

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= /opt/eda/bin/python3
BUILD := build
CONFIG := signoff/mektrimbias.toml

# The layout scripts and tests need gdstk beside the klayout module of
# PYTHON_EXE, so they run in a venv that sees its packages.
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

.PHONY: all cosim model venv gmid test tt crossings rules clean layout extraction plots help model-cards

all: cosim model venv

# list the targets
help:
	@echo "make all          compile sar_cal for d_cosim and the Verilog-A model, set up the venv (about 10 s)"
	@echo "make layout       draw ztc_core into build/gds and its picture doc/ztc_core.png"
	@echo "make extraction   extract the drawn core with Magic into build/extracted"
	@echo "make tt           whole circuit at the typical corner, prints the delivered current (about 2 min, draws and extracts the core first)"
	@echo "make test         unit tests of the measurements, scripts and compiled model (about 1 min)"
	@echo "make logic        self-checking bench of sar_cal in Icarus"
	@echo "make flow         route sar_cal through the kit's stock OpenROAD flow and time it"
	@echo "make rules        the project's own layout rules on the drawn core"
	@echo "make gmid         gm/ID tables of the hv devices"
	@echo "make plots        datasheet plots from a signoff run (SPEC=folder)"
	@echo "make datasheet    plots and the key parameter table of the datasheet"
	@echo "make crossings    shortest benches at the corner crossings, outside CI"
	@echo "make model-record held current of all codes over temperature from the model, outside CI"
	@echo "make model-cards  copy the model bench's cards of a signoff run into va/cards (RUN=folder)"
	@echo "make clean        remove build/"

# python with gdstk and klayout
venv: $(PYTHON)

$(PYTHON):
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check gdstk==1.0.3

# compile the output current model
model: $(BUILD)/mektrimbias_iout.osdi

$(BUILD)/mektrimbias_iout.osdi: va/mektrimbias_iout.va
	mkdir -p $(BUILD)
	openvaf $< -o $@

# compile the calibration logic for d_cosim
cosim: $(BUILD)/sar_cal.vvp

$(BUILD)/sar_cal.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ rtl/sar_cal.sv rtl/sar_cal_cosim.sv

# tabulate gm/ID of the hv devices
gmid: venv
	$(PYTHON) scripts/gmid.py $(BUILD)/gmid

# run the measurement tests
# The model check loads the compiled model, so it is built first.
test: venv model
	$(PYTHON) -m unittest discover -s tests -t . -v

# whole circuit at the typical corner
# signoff sim fails on any missed row, the open rows of the project's own
# included, so the summary reads its row lines and exits on function_typical.
tt: cosim model extraction
	signoff sim $(CONFIG) main --corner tt 2>&1 | tee $(BUILD)/tt.log
	python3 scripts/tt_report.py $(BUILD)/tt.log

# own LU.b and wide-metal spacing on the drawn core
rules: venv
	$(PYTHON) scripts/rules.py $(BUILD)/gds/ztc_core.gds ztc_core --netlist spice/ztc_core.spice

# datasheet plots into doc/ from the spec folder of a signoff run
SPEC ?= $(BUILD)/signoff/mektrimbias/spec
CORE_SPEC ?= $(BUILD)/signoff/ztc_core/spec

plots: $(VENV)/matplotlib.stamp
	$(PYTHON) scripts/datasheet_plots.py $(SPEC)

# key parameter table of the datasheet from both configurations' runs
.PHONY: datasheet
datasheet: plots
	python3 scripts/datasheet_table.py \
	    --run signoff/mektrimbias.toml $(SPEC) \
	    --run signoff/ztc_core.toml $(CORE_SPEC)

# matplotlib only for the plots, so CI does not fetch it
$(VENV)/matplotlib.stamp: | $(PYTHON)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib==3.9.2
	touch $@

# Each block's shortest bench once at the corner crossings, outside CI.
crossings: cosim layout
	python3 scripts/crossings.py

clean:
	rm -rf $(BUILD)

# self-checking bench of the calibration logic
.PHONY: logic
logic: $(BUILD)/sar_cal_tb.vvp
	cd $(BUILD) && vvp -n sar_cal_tb.vvp

$(BUILD)/sar_cal_tb.vvp: rtl/sar_cal.sv benches/sar_cal_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ rtl/sar_cal.sv benches/sar_cal_tb.sv

# route sar_cal through the kit's stock flow and time it
.PHONY: flow
flow:
	python3 flow/flow.py

# draw the core and its picture
# The kit's PCell library and layer colours are read in place, with
# KLAYOUT_PATH and KLAYOUT_HOME on a scratch folder outside the project,
# so no tool writes beside the kit or into the work tree. TMPDIR goes there
# too, because the PCell library writes and deletes one fixed file in the
# temporary folder, and two builds at once then remove each other's.
GDS := $(BUILD)/gds/ztc_core.gds
KIT_LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

layout: $(GDS) doc/ztc_core.png

$(GDS): scripts/layout_ztc_core.py spice/ztc_core.spice | $(PYTHON)
	scratch=$$(mktemp -d) && \
	KLAYOUT_PATH=$$scratch KLAYOUT_HOME=$$scratch TMPDIR=$$scratch PYTHONDONTWRITEBYTECODE=1 \
	$(PYTHON) scripts/layout_ztc_core.py --schematic spice/ztc_core.spice --out $@; \
	status=$$?; rm -rf $$scratch; exit $$status

doc/ztc_core.png: $(GDS) scripts/layout_png.py
	scratch=$$(mktemp -d) && cp $(KIT_LAYERS) $$scratch/ && \
	KLAYOUT_PATH=$$scratch KLAYOUT_HOME=$$scratch TMPDIR=$$scratch PYTHONDONTWRITEBYTECODE=1 \
	$(PYTHON) scripts/layout_png.py $(GDS) $@ --layers $$scratch/sg13g2.lyp; \
	status=$$?; rm -rf $$scratch; exit $$status

# Magic's extraction of the drawn core, with its smallest couplings grounded
extraction: $(BUILD)/extracted/ztc_core.reduced.spice

$(BUILD)/extracted/ztc_core.reduced.spice: $(GDS) scripts/reduce_extraction.py
	signoff extract signoff/ztc_core.toml ztc_core
	python3 scripts/reduce_extraction.py $(BUILD)/extracted/ztc_core.spice $@

# Held current of all 64 codes over temperature at the three corners, from
# the model fitted by the model bench at each corner. Too long for CI.
RECORD := $(BUILD)/model_record
.PHONY: model-record
model-record: model cosim
	for corner in tt slow_cold fast_hot; do \
	    signoff sim $(CONFIG) model --corner $$corner --out $(RECORD)/runs/$$corner || exit 1; \
	done
	mkdir -p $(RECORD)/cards
	for corner in tt slow_cold fast_hot; do \
	    mkdir -p $(RECORD)/cards/$$corner && \
	    cp $(RECORD)/runs/$$corner/spec/model/$$corner/model_card.spice $(RECORD)/cards/$$corner/ || exit 1; \
	done
	python3 scripts/model_record.py $(RECORD)/cards --out $(RECORD)

# The model bench's card at each corner of a signoff run, copied into
# va/cards with the run folder added to its head
RUN ?= $(BUILD)/signoff/mektrimbias
CARDS := va/cards
.PHONY: model-cards
model-cards:
	mkdir -p $(CARDS)
	for corner in tt slow_cold fast_hot; do \
	    card=$(RUN)/spec/model/$$corner/model_card.spice; \
	    grep -q "^\* Generated by the model bench" $$card || { echo "$$card is missing or no model bench card"; exit 1; }; \
	    { sed -n 1,2p $$card; echo "* Copied by make model-cards RUN=$(RUN) from $$card."; sed 1,2d $$card; } \
	        > $(CARDS)/mektrimbias_iout_$$corner.spice || exit 1; \
	    echo "model cards: $(CARDS)/mektrimbias_iout_$$corner.spice from $$card"; \
	done
