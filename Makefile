PYTHON ?= python3
CORNER ?= tt
REGULATOR_CORNERS ?= tt ss ff

CELLS := $(basename $(notdir $(wildcard analog/cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
KIT_CELLS := INVx1_ASAP7_75t_L INVx2_ASAP7_75t_L INVx4_ASAP7_75t_L
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist kit rtl rtl-test unit test signoff loop tuning buffer injection model supply reband regulator benches clean

all: netlist kit rtl

# LEAF CELLS
netlist: $(NETLISTS)

build/netlist/%.spice: analog/cells/%.sch analog/cells/%.sym tools/netlist_cell.sh
	tools/netlist_cell.sh $< $@

# KIT CELLS FOR STANDALONE DECKS
kit: $(KIT_CELLS:%=build/kit/%.spice)

build/kit/%.spice: tools/kit_cell.py
	$(PYTHON) tools/kit_cell.py $* --out build/kit

# LOGIC
rtl: build/rtl/dorilo_ctrl.json

build/rtl/dorilo_ctrl.json: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall -Irtl --top-module dorilo_ctrl $(RTL)
	yosys -q -p "read_slang $(RTL); hierarchy -top dorilo_ctrl; synth -top dorilo_ctrl; write_json $@"

rtl-test: $(RTL)
	bash tests/rtl/run.sh

# UNIT TESTS OF THE MEASUREMENT CODE
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# THE WHOLE CHECK: unit tests, logic tests, then every signoff check
test: netlist kit rtl unit rtl-test
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/dorilo.toml

# ONE BENCH AT ONE CORNER
loop: netlist kit rtl
	signoff sim signoff/dorilo.toml loop --corner $(CORNER)

tuning: netlist
	signoff sim signoff/dorilo.toml tuning --corner $(CORNER)

buffer: netlist
	signoff sim signoff/dorilo.toml buffer --corner $(CORNER)

injection: netlist
	signoff sim signoff/dorilo.toml injection --corner $(CORNER)

model: netlist
	signoff sim signoff/dorilo.toml model --corner $(CORNER)

supply: netlist
	signoff sim signoff/dorilo.toml supply --corner $(CORNER)

# RE-BAND SETTLING at ss 125 C and ff -40 C, outside CI
reband: netlist
	mkdir -p build/reband
	$(PYTHON) benches/reband.py build/reband

# REGULATED FEED: loop gain, output impedance, supply rejection and settling of rail_reg with the
# oscillator as its load, at tt, ss and ff, -40 and 125 C, outside CI
regulator: netlist
	mkdir -p build/regulator
	cat $(NETLISTS) > build/regulator/cells.spice
	$(PYTHON) benches/regulator.py build/regulator build/regulator/cells.spice $(REGULATOR_CORNERS)

clean:
	rm -rf build

# MISMATCH: oscillation and reach of the fixed seeds at tt and ff, written to doc/mismatch.md
.PHONY: mismatch
mismatch: netlist kit
	mkdir -p build/mismatch
	cat $(NETLISTS) > build/mismatch/netlist.sp
	$(PYTHON) benches/buffer.py --reach --netlist build/mismatch/netlist.sp --folder build/mismatch \
		--out doc/mismatch.md --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- analog benches || echo ', with uncommitted edits')"
