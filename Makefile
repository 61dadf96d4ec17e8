# Quelor receive slice

CONFIG := signoff/quelor.toml
CONFIG32 := signoff/quelor32.toml
CORNERS := tt ss ss_cold ff
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup test lane lane-edge lane32 lane32-blockcodes timing tia pi pi32 spacing32 signoff params params32 plots clean layout layout-plot tia-compare

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the lane's stand-in test replays through the model program, so the model is built first, and
# the wide-metal spacing test reads the drawn TIA, so the layout is too
test: setup model model-test layout
	$(PYTHON) -m pytest -q tests

# Every bench simulates the extracted TIA, so every bench target builds the layout first, and the
# benches that run the model program build it too.
lane: setup layout model
	signoff sim $(CONFIG) lane --corner tt

# edge code equal to the data code: every E bit must equal its D bit
lane-edge: setup layout model
	signoff sim $(CONFIG) lane --corner tt -D lane_case=--edge-equals-data

timing: setup layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) timing --corner $$corner || exit 1; done

tia: setup layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) tia --corner $$corner || exit 1; done

pi: setup layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) pi --corner $$corner || exit 1; done

# the 3.2 Gb/s variant's lane at tt and its interpolator at every corner
lane32: setup layout model
	signoff sim $(CONFIG32) lane --corner tt

# the variant's lane at tt on codes from block runs alone, without the model
lane32-blockcodes: setup layout model
	signoff sim $(CONFIG32) lane --corner tt --out build/lane32-blockcodes -D lane_case=--block-codes

pi32: setup layout
	for corner in $(CORNERS); do signoff sim $(CONFIG32) pi --corner $$corner || exit 1; done

# the eight slicers' skews at two codes on lane32's clock section, outside CI because the model
# bench's block runs measure the same skews
SPACING32 := build/spacing32/quelor32_spacing.toml
spacing32: setup layout
	mkdir -p $(dir $(SPACING32))
	printf '%s\n' 'include = "signoff/quelor32.toml"' '[[bench]]' 'name = "spacing"' \
	  'command = "python3 benches/spacing.py"' 'cell = ["bias", "pi32", "c2c", "clkbuf", "slicer", "decap"]' >$(SPACING32)
	for corner in $(CORNERS); do signoff sim $(SPACING32) spacing --corner $$corner --out build/spacing32/$$corner || exit 1; done

.PHONY: supply supply-plot

# input-referred supply rejection and on-chip impedance at every corner
supply: setup layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) supply --corner $$corner || exit 1; done

# the lane at ss on the package, with the ripple lane beside it, and its on-chip supplies
supply-plot: setup layout model
	signoff sim $(CONFIG) lane --corner ss --out build/supply-ss
	$(PYTHON) tools/plot_supply.py $$(dirname $$(find build/supply-ss -name lane.txt | head -n 1)) doc/supply_ss.png "ss, lane bench on the package with a quiet board"

signoff: setup layout model
	signoff run $(CONFIG)

# the model's parameter sets from block runs at every corner, two corners at a time
# The model bench stops after the block runs, so signoff reports its model rows as not measured
# and exits non-zero. The target checks for a fresh parameter file instead.
params: setup layout model
	mkdir -p build
	printf '%s\n' $(CORNERS) | xargs -P 2 -I{} sh -c 'rm -f build/params-{}.txt; \
	  signoff sim $(CONFIG) model --corner {} --out build/params-{} \
	  -D model_case="--params-only --write-params=build/params-{}.txt" >build/params-{}.log; \
	  test -s build/params-{}.txt || { echo "no parameters at {}: build/params-{}.log"; exit 1; }'
	for corner in $(CORNERS); do cp build/params-$$corner.txt model/params/$$corner.txt; done

# the same for the 3.2 Gb/s variant's sets in model/params32
params32: setup layout model
	mkdir -p build
	printf '%s\n' $(CORNERS) | xargs -P 2 -I{} sh -c 'rm -f build/params32-{}.txt; \
	  signoff sim $(CONFIG32) model --corner {} --out build/params32-{} \
	  -D model_case="--params-only --write-params=build/params32-{}.txt" >build/params32-{}.log; \
	  test -s build/params32-{}.txt || { echo "no parameters at {}: build/params32-{}.log"; exit 1; }'
	for corner in $(CORNERS); do cp build/params32-$$corner.txt model/params32/$$corner.txt; done

plots: setup
	$(PYTHON) tools/plot_channel.py doc/channel_loss.png

.PHONY: training-plot

# the logic's training from reset in one model run at tt
training-plot: setup model
	$(PYTHON) tools/plot_training.py doc/training_tt.png

CURVES := build/curves

.PHONY: sensitivity jtol bathtub eye-ss

# datasheet curves from the model, outside CI
sensitivity: setup model
	$(PYTHON) tools/curves.py sensitivity --corner ss --out $(CURVES)/sensitivity_ss.json
	$(PYTHON) tools/curves.py plot-sensitivity $(CURVES)/sensitivity_ss.json doc/sensitivity_ss.png

jtol: setup model
	$(PYTHON) tools/curves.py jtol --corner ss --out $(CURVES)/jtol_ss.json
	$(PYTHON) tools/curves.py jtol --corner tt --out $(CURVES)/jtol_tt.json
	$(PYTHON) tools/curves.py plot-jtol $(CURVES)/jtol_ss.json $(CURVES)/jtol_tt.json doc/jtol.png

bathtub: setup model
	$(PYTHON) tools/curves.py bathtub --corner ss --out $(CURVES)/bathtub_ss.json
	$(PYTHON) tools/curves.py bathtub --corner tt --out $(CURVES)/bathtub_tt.json
	$(PYTHON) tools/curves.py plot-bathtub $(CURVES)/bathtub_ss.json $(CURVES)/bathtub_tt.json doc/bathtub_ss.png

# the transistor lane at ss on the extracted TIA, about 30 CPU minutes
eye-ss: setup layout model
	signoff sim $(CONFIG) lane --corner ss --out $(CURVES)/eye-ss
	$(PYTHON) tools/plot_eye.py $$(dirname $$(find $(CURVES)/eye-ss -name lane.txt | head -n 1)) doc/eye_ss.png "ss, lane on the extracted TIA"

CROSSED := build/crossed/quelor_crossed.toml

.PHONY: crossed

# block benches at the crossed corners of tools/crossed.py, outside CI
crossed: setup layout
	$(PYTHON) tools/crossed.py $(CROSSED)
	signoff validate $(CROSSED)
	signoff sim $(CROSSED) $$($(PYTHON) tools/crossed.py --benches) -j 2 --out build/sim-crossed

RTL := $(sort $(wildcard rtl/*.sv))
DESER_RTL := rtl/quelor_reset_sync.sv rtl/quelor_clock_div.sv rtl/quelor_deser_core.sv

.PHONY: lint logic-reset logic-reset32

# Verilator on the logic and deserialiser tops of both rates, then Yosys to a generic netlist
# of each logic top that must hold no latch
# Yosys reads the RTL with SYNTHESIS defined, as the flow does, so the clock root cells come in
# as the kit's blackboxes.
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_TOPS := quelor_logic quelor_logic32

lint:
	mkdir -p build/logic
	for top in $(LOGIC_TOPS); do verilator --lint-only -Wall --top-module $$top $(RTL) || exit 1; done
	verilator --lint-only -Wall --top-module quelor_deser $(DESER_RTL) rtl/quelor_deser.sv
	verilator --lint-only -Wall --top-module quelor_deser32 $(DESER_RTL) rtl/quelor_deser32.sv
	for top in $(LOGIC_TOPS); do \
	  yosys -q -l build/logic/yosys-$$top.log -p "read_liberty -lib $(STDCELL_LIB); \
	    read_slang -D SYNTHESIS $(RTL) --top $$top; \
	    hierarchy -check -top $$top; proc; check -assert; \
	    synth -flatten -top $$top; check -assert; \
	    select -assert-none t:\$$dlatch* t:\$$_DLATCH* t:\$$sr t:\$$_SR*" || exit 1; \
	done

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb.vvp -s reset_tb tests/logic/reset_tb.sv $(RTL)
	vvp -n build/logic/reset_tb.vvp

logic-reset32:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset32_tb.vvp -s reset32_tb tests/logic/reset32_tb.sv $(RTL)
	vvp -n build/logic/reset32_tb.vvp

.PHONY: flow flow32 flow-plot

# the logic through the stock OpenROAD flow into build/flow, and its figures
flow:
	rm -rf build/flow
	$(PYTHON) benches/flow.py --work build/flow

# the quarter-rate build on two threads into build/flow32
flow32:
	rm -rf build/flow32
	FLOW_CORES=2 $(PYTHON) benches/flow.py --build 32 --work build/flow32

flow-plot:
	$(PYTHON_EXE) tools/plot_layout.py build/flow/results/ihp-sg13g2/quelor/base/6_final.gds doc/flow_routed.png --width 400

.PHONY: slicer offset

slicer: setup layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) slicer --corner $$corner || exit 1; done

# the offset bench's eight mismatch samples at one corner (OFFSET_CORNER=tt, OFFSET_RATE=2 or 3.2)
OFFSET_CORNER ?= tt
OFFSET_RATE ?= 2
offset: setup layout model
	signoff sim $(if $(filter 3.2,$(OFFSET_RATE)),signoff/sweeps/offset32.toml,$(CONFIG)) offset --corner $(OFFSET_CORNER) --samples 8 -j 2

# drawn blocks, written under build/gds for signoff
PYTHON_EXE ?= python3
layout: build/gds/tia.gds

build/gds/tia.gds: layout/tia.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/tia.py $@

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py build/gds/tia.gds doc/tia_layout.png --width 600

# the TIA's figures on its schematic and on its extracted layout, at every corner
TIA_COMPARE_JOBS ?= 4
tia-compare: setup layout
	signoff run signoff/tia.toml --only drc,lvs,pex
	signoff sim $(CONFIG) tia noise --corner tt,ss,ss_cold,ff --schematic -j $(TIA_COMPARE_JOBS) --out build/tia-compare/schematic
	signoff sim $(CONFIG) tia noise --corner tt,ss,ss_cold,ff -j $(TIA_COMPARE_JOBS) --out build/tia-compare/extracted
	$(PYTHON) tools/tia_compare.py build/tia-compare --report build/signoff/tia/report.json

clean:
	rm -rf build spec

include model/model.mk
