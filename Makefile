PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export AITRA_CORNER := $(CORNER)

BENCH = $(PYTHON) benches/aitra_bench.py

.PHONY: all layout layout-image extract loop loop-edge blocks modes ring regulator divider detector edges window outbuf window-cold window-kick behavioural model model-fit model-runs model-pump jitter crossings flow flow-image lint reset logic test signoff ci plots clean

all: test

# LAYOUT
# The drawn ring; klayout's Python module is in $PYTHON_EXE on this machine
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

GDS = build/layout/vco.gds
EXTRACTED = build/extracted/vco_merged.spice

layout: $(GDS)

$(GDS): layout/vco.py
	$(LAYOUT_PYTHON) layout/vco.py $(GDS)

# The layout's picture for the documents (doc/img/vco_layout.png is generated here)
layout-image:
	$(LAYOUT_PYTHON) layout/vco.py build/layout/vco.gds doc/img/vco_layout.png

# The extracted netlist (capacitance), its parallel fingers merged into devices with m, which the
# sign-off and the hand runs simulate
extract: $(EXTRACTED)

# Magic exits on a segmentation fault where HOME is unset, so it gets a folder under build/ then
$(EXTRACTED): $(GDS) layout/merge_parallel.py signoff/vco.toml
	mkdir -p build/home
	HOME=$${HOME:-$(CURDIR)/build/home} signoff extract signoff/vco.toml vco -D merged=
	$(PYTHON) layout/merge_parallel.py build/extracted/vco.spice $(EXTRACTED)

# What every transistor bench needs: the model's compiled Verilog-A and the drawn ring's extraction
SIMULATION = model $(EXTRACTED)

# WHOLE BENCHES
loop: $(SIMULATION)
	$(BENCH) loop

blocks: $(SIMULATION)
	$(BENCH) blocks

modes: $(SIMULATION)
	$(BENCH) modes

# The whole transistor loop one band off the preset, its static phase near the hi trip, for the spur
# there against the trip decks' (outside CI; the results note records its run)
loop-edge: $(SIMULATION)
	$(BENCH) loop-edge

# SINGLE BLOCKS
ring regulator divider detector edges window outbuf: $(SIMULATION)
	$(PYTHON) benches/$@.py

# The comparators' trip search alone at the slow, cold crossing, and their kick on the filter line,
# as the sign-off runs them
window-cold: $(SIMULATION)
	signoff sim signoff/aitra.toml window_cold --corner ss --at temp=-40

window-kick: $(SIMULATION)
	signoff sim signoff/aitra.toml window_kick --corner $(CORNER)

behavioural: $(SIMULATION)
	$(PYTHON) benches/behavioural_loop.py

# MODEL AND NOISE
model-fit: model
	$(PYTHON) benches/model.py fit

model-runs: model
	$(PYTHON) benches/model.py

model-pump: $(SIMULATION)
	$(PYTHON) benches/model_pump.py

jitter: $(SIMULATION)
	$(PYTHON) benches/jitter.py
	$(PYTHON) doc/plots_noise.py

# CROSSINGS OUTSIDE THE SIGN-OFF CORNERS
crossings: $(SIMULATION)
	AITRA_JOBS=1 $(PYTHON) benches/crossings.py --jobs 4 --table build/crossings/table.md

# LOGIC
LOGIC_SOURCES = -f rtl/aitra_logic.f rtl/aitra_logic_cosim.sv

lint:
	verilator --lint-only -Wall --top-module aitra_logic_cosim rtl/waivers.vlt $(LOGIC_SOURCES)
	yosys -q -p "read_slang $(LOGIC_SOURCES) --top aitra_logic_cosim; hierarchy -check -top aitra_logic_cosim; proc; check -assert"

reset:
	$(PYTHON) benches/reset.py

logic: model
	$(PYTHON) benches/logic.py

# The logic through OpenROAD-flow-scripts' stock flow (build/flow), and its picture from the final GDS
flow:
	$(PYTHON) flow/flow.py

flow-image:
	$(LAYOUT_PYTHON) flow/picture.py build/flow/results/sky130hd/aitra/base/6_final.gds doc/img/logic_layout.png

VERILOG_A := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/model/%.osdi,$(VERILOG_A))

model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff: $(SIMULATION)
	signoff run signoff/aitra.toml

ci:
	bash .ci/run

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
