PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)
export AITRA_CORNER := $(CORNER)

BENCH = $(PYTHON) benches/aitra_bench.py

.PHONY: all layout layout-image extract loop loop-edge blocks modes ring regulator divider detector edges window outbuf window-cold window-kick behavioural model model-fit model-runs model-pump jitter crossings lint reset logic test signoff ci plots clean

all: test

# LAYOUT
# The drawn ring; klayout's Python module is in $PYTHON_EXE on this machine
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout:
	$(LAYOUT_PYTHON) layout/vco.py build/layout/vco.gds

# The layout's picture for the documents (doc/img/vco_layout.png is generated here)
layout-image:
	$(LAYOUT_PYTHON) layout/vco.py build/layout/vco.gds doc/img/vco_layout.png

# The extracted netlist (capacitance), its parallel fingers merged into devices with m, which the
# sign-off and the hand runs simulate
extract: layout
	signoff extract signoff/vco.toml vco -D merged=
	$(PYTHON) layout/merge_parallel.py build/extracted/vco.spice build/extracted/vco_merged.spice

# WHOLE BENCHES
loop:
	$(BENCH) loop

blocks:
	$(BENCH) blocks

modes:
	$(BENCH) modes

# The whole transistor loop one band off the preset, its static phase near the hi trip, for the spur
# there against the trip decks' (outside CI; the README records its run)
loop-edge:
	$(BENCH) loop-edge

# SINGLE BLOCKS
ring regulator divider detector edges window outbuf:
	$(PYTHON) benches/$@.py

# The comparators' trip search alone at the slow, cold crossing, and their kick on the filter line,
# as the sign-off runs them
window-cold:
	signoff sim signoff/aitra.toml window_cold --corner ss --at temp=-40

window-kick:
	signoff sim signoff/aitra.toml window_kick --corner $(CORNER)

behavioural: model
	$(PYTHON) benches/behavioural_loop.py

# MODEL AND NOISE
model-fit: model
	$(PYTHON) benches/model.py fit

model-runs: model
	$(PYTHON) benches/model.py

model-pump: model
	$(PYTHON) benches/model_pump.py

jitter:
	$(PYTHON) benches/jitter.py
	$(PYTHON) doc/plots_noise.py

# CROSSINGS OUTSIDE THE SIGN-OFF CORNERS
crossings:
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

VERILOG_A := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/model/%.osdi,$(VERILOG_A))

model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/aitra.toml

ci:
	bash .ci/run

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
