# Aitra

Aitra is a 600 to 800 MHz ring-oscillator clock generator for systems on chip, in SKY130 at 1.8 V
(1.71 to 1.89 V, -40 to 125 °C). It multiplies a 50 MHz reference by N = 12 to 16 in a type-I loop.
The charge pump dumps a charge proportional to the phase error on a capacitor that is reset once a
cycle, and a master-slave sampling filter hands the result to the control line once per reference
cycle, away from the charge-pump pulse. The control voltage is the reference of a regulator that
supplies a three-stage LVT ring, and 6-bit capacitor bands set the ring's coarse frequency. Logic
searches the band at start-up and steps it when the window comparators see the control voltage
leave its window, which keeps the static phase error bounded as temperature pulls the ring.

```
 ref_in --50R--> refbuf --ref--+--> pfd --up/dn--> chargepump --vp--> sampfilt --vctrl--+--> regulator --pass_gate--+
                 |             |                     ^ vreg   | iwin      ^ vmid           |                          |
                 | ref_on      +----------------------------------------------------------+--> wincomp --hi/lo--> logic
                 v                                                                                                   |
 clk_out <-- outbuf <--------------- ring <-- vco (pass device, ring, bands) <--------------------------------------+
 (20 fF)      ^ gate_en, bypass           \--> levelshift --> divider --div--> pfd
```

The ring is drawn, and every transistor bench simulates its extraction or, in the trip decks, a ring
core fitted to it. The other nine analog blocks are schematics with estimated wire loads, and the
logic is routed through the stock OpenROAD flow. The datasheet (doc/datasheet.md) gives the pins,
registers, programming and limits of use, and the results note (doc/results.md) gives every row and
how each run is made. The worst margin below is the distance to the nearer limit at the worst
corner, positive where the row is met.

<!-- Begin of the table written by doc/results.py: edits between these markers are lost. -->
Every figure in this table comes from the CI run of 0eea81d (bash .ci/run on a clean clone, 2026-12-23, 8 cores).

| figure | limit | tt | ss | ff | worst margin |
|---|---|---|---|---|---|
| slowest band, lowest control voltage (MHz) | ≤ 600 | 482.6 | 473.4 | 485.8 | +114 (+19.0%) at ff |
| fastest band, highest control voltage (MHz) | ≥ 800 | 1026 | 911.6 | 1161 | +112 (+13.9%) at ss |
| rms jitter, 100 kHz to 25 MHz (ps) | ≤ 12 | 10.77 | – | – | +1.23 (+10.2%) |
| cold start to lock, worst N (µs) | ≤ 20 | 14.39 | 14.39 | 12.99 | +5.61 (+28.0%) |
| reference spur, preset band (dBc) | ≤ -32 | -42.08 | -42.58 | -41.16 | +9.16 (+28.6%) at ff |
| reference spur near the trips (dBc) | ≤ -32 | -37.35 | -34.26 | -37.95 | +2.26 (+7.1%) at ss |
| power at 800 MHz into 20 fF (mW) | ≤ 14 | 2.989 | – | – | +11 (+78.6%) |
| static phase error (ns) | ≥ -1.8 and ≤ 1.8 | 0.1472 | 0.7343 | 0.5469 | +1.07 (+59.2%) at ss |
| phase error at the hi trip (ns) | ≤ 1.8 | 1.544 | 1.675 | 1.436 | +0.125 (+6.9%) at ss |
| phase error at the lo trip (ns) | ≥ -1.8 | -1.679 | -1.735 | -1.654 | +0.0652 (+3.6%) at ss |
<!-- End of the table written by doc/results.py. -->

That run ended `SIGNOFF OPEN`, and the drawn ring's own sign-off in it ended `SIGNOFF PASS`. The
comparators' trip error under mismatch (0.27 to 2.66 mV over 19 of 20 samples against 1.5 mV, and one
sample that never switched) and their kick on the control line are pending. CI of 0eea81d took 22
wall and 143.4 CPU minutes on this 8-core machine, within the bounds of 45 and 180. The same design
took 49 wall and 320.0 CPU minutes in the CI run of c84d14b on an earlier, slower machine, with every
figure the same.

The measurements moved into `aitra/` and the benches became thin runners between those two runs.
The sign-off tables of the CI runs of c84d14b (before) and 0eea81d (after) are equal to their printed
digits, fault and vco runs included, and only the benches' times differ.

## Set-up

```
make loop    # the loop bench at the typical corner: whole transistor loop, trip decks, model comparison
make ci      # the whole check: lint, tests, then signoff on each configuration, then the pending list
```

Both work from a fresh clone. The project needs ngspice 45, OpenVAF, Icarus Verilog, Verilator,
Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`,
Python 3 with numpy, scipy, matplotlib and pytest, a Python with klayout's module (`$PYTHON_EXE`
here), and `signoff`, the sign-off command. Only a `signoff` run whose last line is `SIGNOFF PASS`
is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the pending list
(`signoff/pending`), which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `aitra_pll` |
| `layout/` | the ring's layout script and the merge of its extraction's parallel fingers |
| `rtl/` | the logic (SystemVerilog) and its co-simulation wrapper |
| `flow/` | the logic's OpenROAD flow: configuration, constraints, the script and the picture's generator |
| `model/` | the phase-domain model, its fitted parameter sets (generated by `make model-fit`), and behavioural blocks with the same ports as the cells |
| `aitra/` | the measurements, pure functions on waveforms and tables, and the standard runs, a module a block (detector, window, ring, regulator, divider, edges, outbuf, modes); beside them the loop, trip, model, fit, jitter and logic modules and the simulation runner. A block's module imports no other block's, and `pump_window.py` joins the pump to the window |
| `benches/` | plain ngspice decks and thin runners, which build a deck's parameters, run it through aitra and print its figures; `aitra_bench.py` runs the blocks, loop and modes benches that signoff calls |
| `tests/` | pytest of aitra's modules, a file a module, and `test_house.py`, which holds the import rules between aitra and the benches; cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, results, logic and model notes, design review table, design failures, crossings, plots and the results note's generator |
