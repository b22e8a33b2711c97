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
The ring's bands are centred for the slow corner, the pump gives Kpd of at least 14 mV/ns, and the
loop is closed on transistors at tt, ss and ff in the specification's two-run form. The OpenROAD
flow of the logic and the drawn ring are not built yet, the window comparators' trip error under
mismatch is over its row after three recorded attempts, and CI takes 46 wall minutes and 290 CPU
minutes against the plan's 45 and 150.
Every row that is not met, and every part not yet built, stands in `signoff/pending` with its
reason, and CI prints that list.

## Results

The figures come from the sign-off run `signoff run signoff/aitra.toml` made by `bash .ci/run` on
a clean clone of 166c469 on 2026-12-21 (8 cores), unless a row says otherwise. Every figure is from the
schematic (transistors with junction areas and estimated wire loads, no extraction) or from the
model fitted to that run's block benches. `doc/results.md` holds every row at tt, ss and ff with its
limit and status, and is written by `doc/results.py` from that run's tables and bench logs.

That run ended `SIGNOFF OPEN`: 38 of its 42 rows held at every corner where they apply, and the four
that failed are on the pending list (the three rows of the logic's flow, and the window trip
error). Its three planted faults were each caught, and `signoff run signoff/vco.toml` ended `SIGNOFF
OPEN` with range_high pending until the ring is drawn.

| figure | limit or plan | tt | ss | ff | source |
|---|---|---|---|---|---|
| code 0 at V_mid, slowest temperature (MHz) | plan ≥ 824 | 957.5 | 860.2 | 1077.5 | schematic, bench blocks |
| code 63 at V_mid, fastest temperature (MHz) | plan ≤ 582 | 511.1 | 511.9 | 513.8 | schematic, bench blocks |
| band range at V_mid, lowest over temperature | plan ≥ 2.15 | 2.41 | 2.18 | 2.60 | schematic, bench blocks |
| largest band step in use (%) | plan ≤ 2.0 | 1.97 | 1.84 | 1.95 | schematic, bench blocks |
| Kpd, lowest over temperature (mV/ns) | ≥ 14 | 17.11 | 14.98 | 17.39 | schematic, bench blocks |
| G = Kv·Kpd over the bands in use (10⁶/s) | plan 10.5 to 16.5 | 14.7 to 17.4 | 12.6 to 17.0 | 15.0 to 16.9 | schematic, bench blocks |
| bandwidth over N (MHz) | 2 to 5 | 4.31 to 4.55 | 3.76 to 4.27 | 4.34 to 4.45 | model |
| peaking (dB) | ≤ 1.5 | 0.65 | 0.45 | 0.68 | model |
| cold start, worst N (µs) | ≤ 20 | 14.37 | 14.39 | 14.37 | model with the logic |
| temperature ramp, phase error (ns) | ≤ 2 | 1.32 | 1.38 | 1.32 | model with the logic |
| jitter, 100 kHz to 25 MHz (ps) | ≤ 12 | 10.6 | | | model estimate |
| lock of the transistor loop | locked | yes | yes | yes | schematic, bench loop |
| static phase error (ns) | within ±1.8 | -0.41 | +0.17 | -0.40 | schematic, settling run |
| reference spur (dBc) | ≤ -32 | -50.6 | -45.5 | -48.7 | schematic, transistor run |
| power (mW) | ≤ 14 | 2.85 | 2.60 | 3.12 | schematic, transistor run |
| model against transistors, 1 ns step (%) | ≤ 20 | 7.6 | 7.5 | 6.4 | model and settling run |
| phase at the hi / lo trip, hit included (ns) | within ±1.8 | +1.53 / -1.55 | +1.76 / -1.60 | +1.15 / -1.51 | schematic, trip run |
| band-switch hit (ns) | plan 0.15 | 0.20 | 0.26 | 0.17 | schematic, ring switch run |
| power-down current (µA) | ≤ 10 | 6.86 | 8.39 | 6.81 | schematic, bench modes |
| window trip error under mismatch, 20 samples (mV) | ≤ 1.5 | 0.40 to 2.14 (pending) | | | schematic, bench window |

G runs above the plan's 16.5·10⁶/s at tt and ss in the bands with the highest Kv, which the
bandwidth and peaking rows absorb. The jitter estimate at tt breaks down as V_mid 6.9 ps, regulator
6.7 ps, filter kT/C 4.1 ps, ring 1.7 ps, pump 0.7 ps and reference 0.1 ps.

Since c5e5a07 the estimate also holds the kT/C that the comparators' input switches leave on the
control line, shapes every term with the fitted regulator pole (163 MHz) and update time (10.65 ns)
in place of the defaults (40 MHz, 10.3 ns), and widens the pump pulse from 0.3 ns by the model's
static error at band 16 (-0.48 ns). The jitter bench alone at tt on c5e5a07 (`make jitter`, the
committed tt parameter set, G = 16.1·10⁶/s, 88 CPU seconds) gives 10.50 ps, made of V_mid 6.71,
regulator 6.59, filter 3.97, ring 1.71, comparators 1.33, pump 1.15 and reference 0.07 ps. The same
run's spectra, shaped by the default loop with a 0.3 ns pulse and no comparator term, give the
breakdown above again at 10.60 ps. The fitted loop peaks less (0.46 dB against 0.75 dB), which takes
0.22 ps off, while the comparators add 0.09 ps and the longer pulse 0.05 ps.

The loop bench runs the specification's two-run form at every corner: a settling run with only the
ring, level shifter and divider behavioural, then ten windowed cycles and a 0.3 ns move on
transistors alone, and beside them a trip run that ramps the error slowly through each trip point,
0.02 ns a reference cycle, aimed from the settling run's static error with the corner's measured Kv
and Kpd. Every corner locked. At ff the first sign-off run of
this work (d0f9e96) did not: the detector kept the up set by the reference edges of the divider's
hold, and with the first divided edge 0.4 ns early it stayed a cycle ahead. The hold now clears
the detector (see the design failures).

The whole transistor loop at tt (`make loop`, 5.2 µs with the trip ramps, every block as
transistors) last ran on 2026-12-21 from 06:58 to 08:10 UTC on the circuits of this revision:
locked, phase error -0.27 ns with 5.8 ps of drift over the lock window, spur -41.5 dBc, power
2.86 mW, trip errors +1.35 and -1.40 ns before the band-switch hit (+1.56 and -1.61 ns with it),
71.7 CPU minutes. The deck can't aim its ramps from its own static error, so they span 0.45 to 1.7
windows aimed from zero. Its spur is 9 dB above the two-run form's transistor run at tt (-50.6 dBc in
the sign-off run); the cause has not been looked into yet.

That CI run took 46 wall minutes and 289.5 CPU minutes (.ci/run prints both at its end), against
the plan's 45 minutes and about 150 CPU minutes, so `ci_time` stays in the pending list. Build and
tests took 3 minutes, the sign-off rows 39.4, led by the ff loop bench (36.3 minutes, whose trip run
ended 3.5 minutes after its transistor run), and the planted faults 6.1, led by the output buffer's.
Of the CPU minutes, ngspice took 268: the loop bench 144 (trip runs 56, transistor runs 46, settling
runs 26), the blocks bench 64, modes 18, the window bench's 20 samples 15, the faults 13, the
output buffer 9 and the pump model 5. A later attempt with the trip ramps as two decks a corner
(0f7776a) took 48 wall and 334.2 CPU minutes, because it ran twelve ngspice runs on eight cores,
and was taken back, so the work tree's benches are those of 166c469. CI has not been run on a
2-core machine; at 289.5 CPU minutes it would finish there within 120 minutes only if its runs went
about a fifth faster than with 8 jobs side by side here.

## Set-up

The project needs the tools of this machine's kind: ngspice 45, OpenVAF, Icarus Verilog, Verilator,
Yosys with read_slang, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the
sign-off command. Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` has every failing item on the pending list.

```
make loop    # the whole transistor loop at the typical corner, with its figures
make ci      # the whole check: lint, tests, then signoff on each configuration, then the pending list
```

`make test` runs the pytest suite of the measurements and the model. `make blocks`, `make modes`
and one target per block bench (`make ring`, `make detector`, `make divider`, `make edges`,
`make window`, `make outbuf`, `make regulator`) run at the corner given by `CORNER=tt|ss|ff`.
`make loop-two-run` runs the loop bench as CI does. `make behavioural` closes the loop on the
behavioural blocks of `model/`. `python3 benches/window.py kick` puts the window comparators on a
filter's control line and gives their share of its offset, the part that follows w2 and the 50 MHz
tone. `make lint`, `make reset` and `make logic` check the logic,
`make model-fit` and `make model-runs` fit and run the model at a corner, `make model-pump` runs the
model's loop response with its pump refitted from a detector run at the corner, `make jitter` runs the
jitter estimate on the corner's committed parameter set and draws its plot, and `make crossings` runs
each block's shortest bench at the crossings of process, supply, temperature and parasitics that the
corners leave out (recorded in `doc/crossings.md`).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `aitra_pll` |
| `rtl/` | the logic (SystemVerilog) and its co-simulation wrapper |
| `model/` | the phase-domain model, its fitted parameter sets (generated by `make model-fit`), and behavioural blocks with the same ports as the cells |
| `benches/` | plain ngspice decks and the Python that runs and reads them, one module a block |
| `aitra/` | simulation runner, measurements, the model fit, the jitter estimate and the discrete-time loop |
| `tests/` | pytest of the measurement code, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, results, logic and model notes, design review table, failure log, crossings and plots |
