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
loop is closed on transistors at tt, ss and ff in the specification's two-run form. The regulator
holds vreg at vss in power-down again, both window comparator chains take vctrl only in their
auto-zero, and the half-window in detector time holds 1.30 ns ± 5% at every corner. The OpenROAD
flow of the logic and the drawn ring are not built yet. The window comparators' trip error under
mismatch is over its row after three recorded attempts, the static error at the lo trip misses its
row at ss by 6 ps, and CI takes 62 wall minutes and 400 CPU minutes against the plan's 45 and 150.
Every row that is not met, and every part not yet built, stands in `signoff/pending` with its
reason, and CI prints that list.

## Results

The figures come from the sign-off run `signoff run signoff/aitra.toml` made by `bash .ci/run` on
a clean clone of 250a0a7 on 2026-12-21 (8 cores), unless a row says otherwise. Every figure is from
the schematic (transistors with junction areas and estimated wire loads, no extraction) or from the
model fitted to that run's block benches. `doc/results.md` holds every row at tt, ss and ff with its
limit and status, and is written by `doc/results.py` from that run's tables and bench logs.

That run ended `SIGNOFF FAIL` on one row, phase_at_trip_low at ss (-1.806 ns against -1.8), which
was not yet on the pending list. It now is, with its cause as far as it is known, so the same run
would end `SIGNOFF OPEN`. 40 of its 45 rows held at every corner where they apply, and the other
four are the three rows of the logic's flow and the window trip error. Its three planted faults were
each caught, and `signoff run signoff/vco.toml` ended `SIGNOFF OPEN` with range_high pending until
the ring is drawn.

| figure | limit or plan | tt | ss | ff | source |
|---|---|---|---|---|---|
| code 0 at V_mid, slowest temperature (MHz) | plan ≥ 824 | 957.5 | 860.2 | 1077 | schematic, bench blocks |
| code 63 at V_mid, fastest temperature (MHz) | plan ≤ 582 | 511.1 | 511.9 | 513.8 | schematic, bench blocks |
| Kpd, lowest over temperature (mV/ns) | ≥ 14 | 16.58 | 14.90 | 16.61 | schematic, bench blocks |
| G = Kv·Kpd over the bands in use (10⁶/s) | plan 10.5 to 16.5 | 14.6 to 17.0 | 12.6 to 17.3 | 15.1 to 16.2 | schematic, bench blocks |
| half-window in detector time (ns) | 1.235 to 1.365 | 1.267 | 1.327 | 1.248 | schematic, bench blocks |
| filter offset as the comparators see it (mV) | within ±0.5 | -0.14 | +0.35 | -0.32 | schematic, bench blocks |
| bandwidth over N (MHz) | 2 to 5 | 4.06 to 4.27 | 3.64 to 4.08 | 4.06 to 4.15 | model |
| peaking (dB) | ≤ 1.5 | 0.91 | 0.88 | 0.80 | model |
| cold start, worst N (µs) | ≤ 20 | 14.37 | 14.39 | 14.37 | model with the logic |
| temperature ramp, phase error (ns) | ≤ 2 | 1.30 | 1.31 | 1.31 | model with the logic |
| jitter, 100 kHz to 25 MHz (ps) | ≤ 12 | 10.48 | | | model estimate |
| lock of the transistor loop | locked | yes | yes | yes | schematic, bench loop |
| static phase error (ns) | within ±1.8 | -0.54 | +0.06 | -0.48 | schematic, settling run |
| reference spur (dBc) | ≤ -32 | -38.5 | -43.0 | -39.4 | schematic, transistor run |
| power (mW) | ≤ 14 | 2.85 | 2.60 | 3.12 | schematic, transistor run |
| model against transistors, 1 ns step (%) | ≤ 20 | 2.0 | 6.0 | 2.3 | model and settling run |
| phase at the hi / lo trip, hit included (ns) | within ±1.8 | +1.28 / -1.73 | +1.63 / -1.81 (pending) | +1.23 / -1.66 | schematic, trip run |
| band-switch hit (ns) | plan 0.15 | 0.21 | 0.26 | 0.17 | schematic, ring switch run |
| power-down current (µA) | ≤ 10 | 6.33 | 7.49 | 6.51 | schematic, bench modes, from the power-down operating point |
| vreg in power-down, corner's temperature / 125 °C (mV) | ≤ 20 | 0.01 / 1.76 | 0.30 / 0.30 | 0.001 / 7.70 | schematic, bench modes |
| window trip error under mismatch, 20 samples (mV) | ≤ 1.5 | 0.23 to 2.26 (pending) | | | schematic, bench window |

G runs above the plan's 16.5·10⁶/s in the bands with the highest Kv at tt and ss, which the
bandwidth and peaking rows absorb. The jitter estimate at tt holds the kT/C that the comparators'
input switches leave on the control line, shapes every term with the fitted regulator pole and update
time, and widens the pump pulse by the model's static error at the band in use. The jitter bench
alone at tt on c5e5a07 (`make jitter`, the committed tt parameter set) gave 10.50 ps, made of V_mid
6.71, regulator 6.59, filter 3.97, ring 1.71, comparators 1.33, pump 1.15 and reference 0.07 ps.

The comparators' chains used to kick the control line in proportion to w2, by 1.5 to 1.8 mV through
the compare phase, and the detector bench fed vmid from an ideal source. With both chains on vctrl
only in their auto-zero and the window block on the detector's deck, the filter's own offset showed
as about -2.2 mV where the comparators hold vctrl, and the reset switch's dummy was resized to centre
it. The trip ramps of the loop bench now put the window's centre 0.22, 0.09 and 0.21 ns below zero
error at tt, ss and ff, which the detector's deck does not show. That is what takes the ss lo trip
past its row, and the pending list holds it. The transistor run's spur rose from -50.6 to -38.5 dBc
at tt and the control line's ripple from 6.0 to 8.8 mV. A likely cause, not yet checked, is that
the comparators' switch charge now reaches the line whatever w2's level, while the old kick followed
w2, which is still charging in that run's window.

The loop bench runs the specification's two-run form at every corner: a settling run with only the
ring, level shifter and divider behavioural, then ten windowed cycles and a 0.3 ns move on
transistors alone, and beside them a trip run that ramps the error slowly through each trip point,
0.02 ns a reference cycle, aimed from the settling run's static error with the corner's measured Kv
and Kpd. Every corner locked.

The whole transistor loop at tt (`make loop`) last ran on 2026-12-21 from 06:58 to 08:10 UTC on
the circuits of 166c469, not on this revision: locked, phase error -0.27 ns with 5.8 ps of drift
over the lock window, spur -41.5 dBc, power 2.86 mW, trip errors +1.35 and -1.40 ns before the
band-switch hit, 71.7 CPU minutes.

The CI run of 250a0a7 took 62 wall minutes and 400.0 CPU minutes (.ci/run prints both at its end),
against the plan's 45 minutes and about 150 CPU minutes, so `ci_time` stays in the pending list.
Of the CPU minutes the loop bench took 191.2 (64.0, 57.9 and 69.3 at tt, ss and ff), the blocks
bench 92.2, modes 14.4 and the logic bench 4.9, and the window bench's 20 samples, the output
buffer, the pump model, the planted faults (454 s of wall time), build and tests about 97 together.
The detector's transfer deck now carries the window block and costs about 3.6 times its former CPU
time in both the blocks bench and the loop bench's fit. The CI run of ff1e862, which adds only the pending
row of the ss lo trip and documents, ended `SIGNOFF OPEN` with the same figures in 57 wall and
369.9 CPU minutes. The CI run of 166c469 took 46 wall and
289.5 CPU minutes. CI has not been run on a 2-core machine, where 400 CPU minutes would not finish
within 120 minutes.

## Set-up

The project needs the tools of this machine's kind: ngspice 45, OpenVAF, Icarus Verilog, Verilator,
Yosys with read_slang, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the
sign-off command. Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` has every failing item on the pending list.

```
make loop    # the loop bench at the typical corner: whole transistor loop, trip decks, model comparison
make ci      # the whole check: lint, tests, then signoff on each configuration, then the pending list
```

`make test` runs the pytest suite of the measurements and the model. `make blocks`, `make modes`
and one target per block bench (`make ring`, `make detector`, `make divider`, `make edges`,
`make window`, `make outbuf`, `make regulator`) run at the corner given by `CORNER=tt|ss|ff`.
`make loop` runs the loop bench as CI does, at the corner given by `CORNER`. `make behavioural` closes the loop on the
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
