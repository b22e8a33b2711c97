# Aitra

Aitra is a 600 to 800 MHz ring-oscillator clock generator for systems on chip, in SKY130 at 1.8 V
(1.71 to 1.89 V, -40 to 125 °C). It multiplies a 50 MHz reference by N = 12 to 16 in a type-I loop.
The charge pump dumps a charge proportional to the phase error on a capacitor that is reset once a
cycle, and a master-slave sampling filter hands the result to the control line once per reference
cycle, away from the charge-pump pulse. The control voltage is the reference of a regulator that
supplies a three-stage LVT ring, and 6-bit capacitor bands set the ring's coarse frequency. Logic
picks the band at start-up and steps it when the window comparators see the control voltage leave
its window, which keeps the static phase error bounded as temperature pulls the ring.

```
 ref_in --50R--> refbuf --ref--+--> pfd --up/dn--> chargepump --vp--> sampfilt --vctrl--+--> regulator --pass_gate--+
                 |             |                     ^ vreg   | iwin      ^ vmid           |                          |
                 | ref_on      +----------------------------------------------------------+--> wincomp --hi/lo--> logic
                 v                                                                                                   |
 clk_out <-- outbuf <--------------- ring <-- vco (pass device, ring, bands) <--------------------------------------+
 (20 fF)      ^ gate_en, bypass           \--> levelshift --> divider --div--> pfd
```

## Status

The ten analog blocks are transistor schematics, the logic is SystemVerilog with its reset test and
its bench around the model, and the phase-domain model is fitted per corner from the block benches.
The ring is drawn (`layout/vco.py`), clean in DRC and LVS, and every bench simulates its extraction
in its place. Its bands are centred again on that extraction, the pump gives Kpd of at least 14 mV/ns, and the
whole transistor loop is closed at tt, ss and ff from presets, with every measuring window checked
settled before a figure is read. The regulator holds vreg at vss in power-down, both window
comparator chains take vctrl only in their auto-zero, and the half-window in detector time holds
1.30 ns ± 5% at every corner. The logic goes through the stock OpenROAD flow, routed clean with
positive setup and hold slack at the kit's slowest and fastest views.
The window comparators decide through a preamp with output offset storage and a latch that
regenerates from the falling reference edge; their trip error at the slow, cold crossing is a row
of its own, the four crossings outside the sign-off corners pass every check on the drawn ring, and
the spur is read where the tracker lets the loop sit, near each trip. Their trip error under
mismatch is over its row after four recorded attempts, and their kick on the control line over its
0.1 mV aim.
CI took 47 wall minutes and 329.6 CPU minutes on this 8-core machine (the run of 7c61b42, the
logic's flow included), and 50 and 350.5 on eb03b1c, which changes no figure, over its bounds of 45
and 180 after two recorded attempts; the failure
notes give the count by bench and how much a deck's time moves with the machine's load, and the
pending list holds it as ci_time. Every row that is not met, and every
part not yet built, stands in `signoff/pending` with its reason, and CI prints that list.

## Results

The figures come from the sign-off run `signoff run signoff/aitra.toml` made by `bash .ci/run` on
a clean clone of 7c61b42 on 2026-12-22 (8 cores), unless a row says otherwise. Later commits change
documents, the pending list's words and the layout's picture, write the layout's labels in one loop
(the same geometry) and pass the flow its work folder once; CI on a clean clone of eb03b1c gave every
figure of the results note to its printed digits. In that run every
bench simulated the drawn ring's extraction (Magic, capacitance only, parallel fingers merged) with
the other nine blocks as schematics (transistors with junction areas and estimated wire loads), or
the model fitted to that run's block benches. `doc/results.md` holds every row at tt, ss and ff with
its limit and status, and is written by `doc/results.py` from that run's tables and bench logs.

That run ended `SIGNOFF OPEN`. 47 of its 49 items held at every corner where they apply: the 42
rows that held in the run of c92b83f, the rows window_cold and spur_at_trips, and the three rows of
the logic's flow. The other two, the window trip error and the comparators' kick, are pending. Its three planted faults were each caught, and
`signoff run signoff/vco.toml` ended `SIGNOFF PASS`: DRC, LVS, the extraction, the fastest band at
1.5 V on the block alone (901.7 MHz at ss, the worst corner) and the layout fault.

| figure | limit or plan | tt | ss | ff | source |
|---|---|---|---|---|---|
| code 0 at V_mid, slowest temperature (MHz) | plan ≥ 824 | 947.1 | 840.1 | 1076 | extracted ring, bench blocks |
| code 63 at V_mid, fastest temperature (MHz) | plan ≤ 582 | 541.2 | 533.1 | 543.2 | extracted ring, bench blocks |
| band range at V_mid, lowest over temperature | plan ≥ 2.15 | 2.24 | 2.04 | 2.42 | extracted ring, bench blocks |
| largest band step in use (%) | plan ≤ 2.0 | 1.81 | 1.71 | 1.75 | extracted ring, bench blocks |
| Kpd, lowest over temperature (mV/ns) | ≥ 14 | 16.69 | 15.09 | 16.79 | schematic, bench blocks |
| G = Kv·Kpd over the bands in use (10⁶/s) | plan 10.5 to 16.5 | 16.2 to 18.3 | 13.9 to 17.5 | 16.7 to 17.9 | extracted ring, bench blocks |
| half-window in detector time (ns) | 1.235 to 1.365 | 1.307 | 1.296 | 1.250 | schematic, bench blocks |
| filter offset as the comparators see it (mV) | within ±0.5 | -0.20 | -0.06 | -0.09 | schematic, bench blocks |
| bandwidth over N (MHz) | 2 to 5 | 4.41 to 4.62 | 3.93 to 4.30 | 4.48 to 4.54 | model |
| peaking (dB) | ≤ 1.5 | 1.34 | 1.23 | 1.23 | model |
| cold start, worst N (µs) | ≤ 20 | 14.39 | 14.39 | 12.99 | model with the logic |
| temperature ramp, phase error (ns) | ≤ 2 | 1.30 | 1.21 | 1.26 | model with the logic |
| jitter, 100 kHz to 25 MHz (ps) | ≤ 12 | 10.77 | | | model estimate |
| lock of the transistor loop | locked | yes | yes | yes | whole transistor loop |
| static phase error (ns) | within ±1.8 | +0.15 | +0.73 | +0.55 | whole transistor loop |
| reference spur (dBc) | ≤ -32 | -42.1 | -42.6 | -41.2 | whole transistor loop |
| power (mW) | ≤ 14 | 2.99 | 2.70 | 3.31 | whole transistor loop |
| model against transistors, 1 ns step (%) | ≤ 20 | 2.7 | 5.0 | 9.4 | model and whole transistor loop |
| G fitted to the transistor step against the model's (%) | ≤ 10 | 1.0 | 3.7 | 8.3 | model's matrices and whole transistor loop |
| phase at the hi / lo trip, hit and ε included (ns) | within ±1.8 | +1.54 / -1.68 | +1.68 / -1.73 | +1.44 / -1.65 | trip decks |
| spur about 0.1 ns inside the hi / lo trip (dBc) | ≤ -32 | -67.8 / -37.4 | -37.7 / -34.3 | -43.1 / -38.0 | trip decks |
| band-switch hit (ns) | plan 0.15 | 0.20 | 0.26 | 0.16 | extracted ring, ring switch run |
| power-down current (µA) | ≤ 10 | 6.34 | 7.50 | 6.51 | bench modes, from the power-down operating point |
| vreg in power-down, corner's temperature / 125 °C (mV) | ≤ 20 | 0.01 / 1.76 | 0.30 / 0.30 | 0.001 / 7.70 | bench modes |
| window trip error under mismatch, 20 samples (mV) | ≤ 1.5 | 0.27 to 2.66, sample 16 never switched (pending) | | | schematic, bench window |
| window trip error at ss, 1.71 V, -40 °C (mV) | ≤ 1.5 | | 0.564 | | schematic, bench window_cold |
| comparators' kick on the control line (mV) | ≤ 0.1 | 0.340 | 0.164 | 0.795 | schematic, bench window_kick (pending) |
| logic's worst setup / hold slack, slow and fast views (ns) | ≥ 0 | 1.333 / 0.098 | | | flow |
| logic's violations after detailed routing | 0 | 0 | | | flow |

The whole transistor loop is every block as transistors with the drawn ring's extraction. The
plan's band range of 2.15 is missed at ss (2.04 at -40 °C). The plan derives it from the spread of
one code between ss at 125 °C and ff at -40 °C, and the two absolute targets that it guards hold:
code 0 at 840 MHz at ss and code 63 at 543 MHz at ff. A unit capacitor of 0.76 µm met the range
but raised the band-switch hit at ss to 0.30 ns and put the ss lo trip at -1.81 ns (the failure
notes hold that run). Kv reaches 1.11 /V at ss against the plan's 1.1, and G runs above the plan's
16.5·10⁶/s in the bands with the highest Kv at every corner, which the bandwidth and peaking rows
absorb. The static phase error now comes out positive: the preset band lies up to half a step from
800 MHz at V_mid, and the loop takes the difference on its control line.

### The ring extracted against its schematic

The schematic column is the ring as it stood before it was drawn (delay resistor 1.7 µm, wire
estimates on every node; CI run of 430165f); the extracted column is the drawn ring, whose band plan
was centred again on its extraction (resistor 0.85 µm, weight 0's capacitor 0.60 µm; CI run of
c92b83f). The failure notes give the steps between them.

| figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| fastest band, ring supply held at 1.5 V, worst over temperature (MHz) | 1035.7 | 1025.6 | 923.8 | 901.7 | 1163.7 | 1163.9 |
| fastest band at the highest control voltage (MHz) | 1028 | 1026 | 924.9 | 911.6 | 1152 | 1161 |
| slowest band at the lowest control voltage (MHz) | 459.0 | 482.6 | 454.9 | 473.4 | 463.9 | 485.8 |
| code 0 at V_mid, slowest temperature (MHz) | 957.5 | 947.1 | 860.2 | 840.1 | 1077 | 1076 |
| code 63 at V_mid, fastest temperature (MHz) | 511.1 | 541.2 | 511.9 | 533.1 | 513.8 | 543.2 |
| band range at V_mid, lowest over temperature | 2.41 | 2.24 | 2.18 | 2.04 | 2.60 | 2.42 |
| largest band step in use (%) | 1.97 | 1.81 | 1.84 | 1.71 | 1.95 | 1.75 |
| largest Kv in use (1/V) | 1.016 | 1.089 | 1.096 | 1.110 | 0.972 | 1.063 |
| band-switch hit (ns) | 0.21 | 0.20 | 0.26 | 0.26 | 0.17 | 0.16 |

With the schematic's own sizes the first drawn ring read code 0 at 754.7 MHz at ss, 0.88 of the
schematic's 860.2 (ring bench by hand on the unit-cell layout, not committed); the output node's
wiring and its coupling to the capacitor nodes made the difference.

The loop bench runs the whole transistor loop at every corner from presets applied through the
IP's own preset and hold (the band nearest 800 MHz at V_mid, N = 16, the gate open and the filter
at V_mid). A bench servo holds the window reference w2 at its balance with the present window
current until one cycle before the measuring window, so that no figure is read while w2 charges.
A start error aimed at 1 ns or more (2.17, 1.40 and 2.17 ns at tt, ss and ff in the run above) settles over 24 cycles, ten Hann-windowed cycles give the spur,
power and static phase, and a 1 ns reference step and 15 cycles give the response that the model
is compared with and that G is fitted to. The deck fails a window where vmid's one-period means
move over 0.2 mV, w2's over 0.5% or the phase over 20 ps. The trip points come from two trip decks
on the settling form (every block as transistors but the ring, level shifter, divider and output
buffer; the ring a behavioural core fitted to the extracted ring's table), from the same presets
with w2 held at its balance, ramped at 0.005 ns a cycle from 0.2 ns inside each predicted trip
(plus or minus the half-window) to 0.3 ns past it. Their figure
adds the band-switch hit and the window_trip limit over Kpd. Once its flag has held, each trip deck
stops its ramp, steps the ring back so that the loop settles about 0.1 ns inside the trip, and after
12 cycles reads the reference spur over 10 settled cycles with the whole loop's Hann-windowed
measure, on a clock rebuilt from the ring core's phase: the row spur_at_trips takes the worse side.
The deck fails where that stretch moves, where either flag reads high on it, or where it sits
outside the trip or more than 0.2 ns inside it.

The reference spur follows vreg's 50 MHz tone through Kv, not w2. At tt about two thirds of that
tone is charge that the pump's off currents steer into vreg while the down pulse outlasts the up
pulse by the static phase, and the rest mostly the comparators' auto-zero release on vctrl (21
whole decks by hand at tt on the schematic, before the ring was drawn, with one load at a time fed from an ideal copy of its node; the failure
notes hold the figures). A steering node of the pump's own, held near vmid, would take the spur to
about -47 dBc on the band in use and is not taken yet.

Where the tracker lets the loop sit, the spur follows the static phase in sideband amplitude along a
line that crosses zero near +1.23 ns at tt: the two mechanisms above cancel on the hi side and add on
the lo side. The trip decks read -67.7 dBc at +1.15 ns and -37.4 dBc at -1.27 ns at tt, and the
worse side is the lo side at every corner (-34.3 dBc at ss, 1.7 dB inside the row), so the pump's own
steering node is not needed for the row. `make loop-edge` ran on 2026-12-22 on 26527a4 (tt, by
hand beside the CI run, 40 CPU minutes): the whole transistor loop with band 18, one code above the
preset, sits at +0.947 ns and reads -54.5 dBc, and with band 16 at -0.743 ns and reads -38.8 dBc.
The trip decks reach no stretch at those phases, so the comparison takes the line through their two
readings at tt in sideband amplitude: it gives -56.4 and -39.5 dBc there, 1.9 and 0.7 dB from the
whole loop, and -44.7 dBc at the preset band's +0.147 ns against the whole loop's -42.1 (2.7 dB).

`make loop` runs the same loop bench outside `signoff`. At tt on the schematic (by hand on
2026-12-21, 15.6 CPU minutes, before the ring was drawn) it gave that day's sign-off run's figures
to their printed digits. Hand runs read the kit's ngspice set-up (`ngbehavior=hsa`, which `signoff`
gives its runs); without it the same bench had read Kpd 1.2% low.

The CI run of c92b83f took 22 wall minutes and 144.3 CPU minutes (.ci/run prints both at its end),
against the plan's 150 CPU minutes and the bound of 180 under which a 2-core machine finishes within
120 minutes. Of those, counted from each bench's own log, the loop bench took 65.9 (22.3, 20.9 and
22.7 at tt, ss and ff, whole deck and the two trip decks) and the blocks bench 34.5; the rest is
the window, pump-model, output-buffer, modes and logic benches, the three planted faults, the
vco's own sign-off, Python, build and tests. Magic's extraction lists every finger of the ring, 434
MOS devices against 51 once merged, and on it the CI run of 4fd1fb8 took 65 wall and 359.5 CPU
minutes; the merged netlist gives the same figures (the fastest band at ss read 901.563 MHz on
both). The CI run of 1c306f0, which only tidies the layout script (the same GDS) and adds a test, gave the
same rows and figures to their printed digits in 24 wall and 163.4 CPU minutes: the loop bench took
25.4 to 27.1 CPU minutes a corner on the same decks, so the CPU count moves by about a tenth from run
to run on this machine. CI has not been run on a 2-core machine.

## Layout

The ring oscillator (cell `vco`: pass device, three stages with their delay resistors and 6-bit
bands, the copies of the ring's loads on n1 and n2, and the decoupling capacitor) is drawn by
`layout/vco.py`, a short klayout.db script that places the kit's layers and wires them with straight
metal, in 93.4 × 23.4 µm (2182 µm²). The three stages are equal strips stacked one over the other.
Each holds its inverter, its resistor and a band row of 63 unit capacitors over their switches: a
switch pair under each two capacitors of one weight, so that every unit carries the same wiring and
the weights stay binary, weight 0's capacitor trimmed for its switch's unshared diffusion end. The
three ring nodes come from metal-3 trunks of one span, and each stage taps every band bit once. The
pass device and the capacitor stand right of the vreg spine. Every port is labelled on metal in
the top cell.

![layout of the ring](doc/img/vco_layout.png)

`make layout` writes the GDS to `build/layout/` (never committed), `make extract` runs `signoff
extract` on it and merges the parallel fingers of Magic's netlist into devices with m
(`layout/merge_parallel.py`), which the sign-off and the hand runs simulate, and `make layout-image`
draws the picture above. `signoff run signoff/vco.toml` judges the drawn block: DRC in the kit's
KLayout deck and Magic's rules, LVS, the extraction, the fastest band with the ring supply held at
1.5 V on the block alone at -40, 27 and 125 °C, and a planted layout slip (a unit capacitor left
unconnected), which LVS catches.

## Logic flow

`flow/flow.py` takes the logic (`rtl/`) through OpenROAD-flow-scripts' stock flow on sky130hd
(`$FLOW_HOME`; `flow/config.mk`, `flow/constraint.sdc`), to a routed and filled layout in
`build/flow` (never committed), and prints the flow bench's figures: the worst setup and hold slack
over the two corners, the violations left after detailed routing, and the cells' area and count. A
figure that the flow's reports don't give fails the run. The front end is read_slang, since the
stock one refuses a `return` of the band search's function. The kit's hd library has no 125 °C
view, so the flow times and repairs at its slowest view (ss, 100 °C, 1.60 V) and its fastest (ff,
-40 °C, 1.95 V), with 5% derate on every delay at both. The reference (ref_on) is a 50 MHz clock
and the divided clock (div) a 110 MHz one, the rate it reaches during the band search; each
crossing between them is bounded to 9.09 ns with clock latency left out and has no hold check;
rst_n, hi and lo are asynchronous; the register port's inputs and reg_rdata, combinational from
reg_addr, take 40% of the reference period each, and the analog and status outputs half of it.

By hand on ddeaad2 (`make flow`, 8 threads) the flow took 3.7 wall and 8.4 CPU minutes: 1000 cells
in 8478 µm², worst setup slack 1.333 ns and worst hold slack 0.098 ns, no routing violation; the
same figures came out of `signoff sim signoff/aitra.toml flow` (2 threads). `make flow-image` draws
the routed logic from the flow's final GDS:

![routed logic](doc/img/logic_layout.png)

## Set-up

The project needs the tools of this machine's kind: ngspice 45, OpenVAF, Icarus Verilog, Verilator,
Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, a Python with
klayout's module for the layout (`$PYTHON_EXE` here; CI installs PyPI's `klayout` where it lacks), and `signoff`, the
sign-off command. Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` has every failing item on the pending list.

```
make loop    # the loop bench at the typical corner: whole transistor loop, trip decks, model comparison
make ci      # the whole check: lint, tests, then signoff on each configuration, then the pending list
```

Both work from a fresh clone: every bench target first builds what it needs, the model's compiled
Verilog-A, the ring's GDS and its merged extraction (`make extract` gives Magic a HOME under
`build/` where none is set). Each ngspice run prints its start and its end with its CPU seconds on
standard error, and a long transient its simulated time about once a minute, so that a stalled run
shows. The ngspice runs of all the benches take one of a lane a core (`aitra/sim.py`; `AITRA_LANES`
sets another count), so that the benches that `signoff` starts side by side never run more
simulations than the machine has cores.

From a fresh clone of ddeaad2 with HOME unset, `make loop` built the model, the GDS and the
extraction and ran the loop bench at tt in 17.3 wall and 35.4 CPU minutes (8 cores, alone on the
machine), locked with the static phase at +0.147 ns, the trips at +1.544 and -1.679 ns and the
spur at the trips at -37.35 dBc, the figures of the CI run of 3dfdc5a at tt.

`make test` runs the pytest suite of the measurements and the model. `make blocks`, `make modes`
and one target per block bench (`make ring`, `make detector`, `make divider`, `make edges`,
`make window`, `make outbuf`, `make regulator`) run at the corner given by `CORNER=tt|ss|ff`.
`make loop` runs the loop bench as CI does, at the corner given by `CORNER`, and `make loop-edge`
runs its whole transistor loop with the band one step off the preset on each side, so that the
static phase sits towards a trip (outside CI). `make behavioural` closes the loop on the
behavioural blocks of `model/`. `make window-kick` puts the window comparators on a filter's
control line and gives their share of its offset, the part that follows w2 and the 50 MHz tone, and
`make window-cold` runs their trip search alone at ss, 1.71 V and -40 °C; both run through
`signoff sim` as the sign-off does. `make lint`, `make reset` and `make logic` check the logic,
`make model-fit` and `make model-runs` fit and run the model at a corner, `make model-pump` runs the
model's loop response with its pump refitted from a detector run at the corner, `make jitter` runs the
jitter estimate on the corner's committed parameter set and draws its plot, and `make crossings` runs
each block's shortest bench at the crossings of process, supply, temperature and parasitics that the
corners leave out (recorded in `doc/crossings.md`).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `aitra_pll` |
| `layout/` | the ring's layout script and the merge of its extraction's parallel fingers |
| `rtl/` | the logic (SystemVerilog) and its co-simulation wrapper |
| `flow/` | the logic's OpenROAD flow: configuration, constraints, the script and the picture's generator |
| `model/` | the phase-domain model, its fitted parameter sets (generated by `make model-fit`), and behavioural blocks with the same ports as the cells |
| `benches/` | plain ngspice decks and the Python that runs and reads them, one module a block |
| `aitra/` | simulation runner, measurements, the model fit, the jitter estimate and the discrete-time loop |
| `tests/` | pytest of the measurement code, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, results, logic and model notes, design review table, failure log, crossings and plots |
