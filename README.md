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
Every figure in this table comes from the CI run of 5f49845 (bash .ci/run on a clean clone, 2026-12-23, 8 cores).

| figure | limit | tt | ss | ff | worst margin |
|---|---|---|---|---|---|
| slowest band, lowest control voltage (MHz) | ≤ 600 | 481.9 | 472.5 | 484.7 | +115 (+19.2%) at ff |
| fastest band, highest control voltage (MHz) | ≥ 800 | 1024 | 909.8 | 1159 | +110 (+13.7%) at ss |
| rms jitter, 100 kHz to 25 MHz (ps) | ≤ 12 | 6.874 | – | – | +5.13 (+42.7%) |
| cold start to lock, worst N (µs) | ≤ 20 | 12.99 | 14.39 | 14.37 | +5.61 (+28.0%) at ss |
| reference spur, preset band (dBc) | ≤ -32 | -43.26 | -41.22 | -41.95 | +9.22 (+28.8%) at ss |
| reference spur near the trips (dBc) | ≤ -32 | -37.6 | -34.02 | -38.16 | +2.02 (+6.3%) at ss |
| power at 800 MHz into 20 fF (mW) | ≤ 14 | 3.102 | – | – | +10.9 (+77.8%) |
| static phase error, preset band (ns) | ≥ -1.8 and ≤ 1.8 | 0.2517 | 0.8443 | 0.6887 | +0.956 (+53.1%) at ss |
| phase error at the hi trip (ns) | ≤ 1.8 | 1.402 | 1.488 | 1.329 | +0.312 (+17.3%) at ss |
| phase error at the lo trip (ns) | ≥ -1.8 | -1.541 | -1.553 | -1.519 | +0.247 (+13.7%) at ss |
<!-- End of the table written by doc/results.py. -->

That run ended `SIGNOFF OPEN`, and the drawn ring's own sign-off in it ended `SIGNOFF PASS`. The
comparators' trip error under mismatch (0.21 to 2.76 mV over 19 of 20 samples against 1.5 mV, and one
sample that never switched) and their kick on the control line are pending. CI of 5f49845 took 20
wall and 138.8 CPU minutes on this 8-core machine, within the bounds of 45 and 180. The CI runs of
9828eeb (one tone measure shared by the regulator and window benches) and 0b6b4c1 (document labels)
gave every figure of the table to its printed digits, in 19 wall and 120.2 CPU minutes and in 25 wall
and 162.5 CPU minutes.

Against the CI run of 0eea81d, the run of 5f49845 carries band drivers inside the ring that cut the
band-switch hit from 0.26 to 0.05 ns at ss (extracted ring), a filter on V_mid and a regulator input
pair sized for noise that take the jitter estimate from 10.77 to 6.87 ps (model fitted to the
schematic benches), and a smaller window capacitor that keeps the half-window 2.8% inside its band
at ff (schematic). doc/results.md gives the notes.

The measurements moved into `aitra/` and the benches became thin runners between the CI runs of
c84d14b and 0eea81d. Their sign-off tables are equal to their printed digits, fault and vco runs
included, and only the benches' times differ.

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
