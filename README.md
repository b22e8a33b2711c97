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

The ten analog blocks are first-cut transistor schematics, and the loop is closed on them at the
typical corner with preset codes. The logic, the fitted phase-domain model, the drawn ring and the
other corners' loop are not built yet. Every row of the specification that is not met, and every
part not yet built, stands in `signoff/pending` with its reason, and CI prints that list.

## Results

Figures from the sign-off run `signoff run signoff/aitra.toml` of this revision, made by
`bash .ci/run` on a clean clone on 2026-12-20 (8 cores). Every figure is from the schematic:
first-cut transistors with junction areas and estimated wire loads, no extraction. Rows marked
pending stand in `signoff/pending` with their reasons.

Transistor loop at tt (1.8 V, 27 °C), N = 16, preset band from the bench's own ring sweep, 1 ns
start error, 20 fF load (bench `loop`):

| figure | limit | tt |
|---|---|---|
| settled lock (1 = locked) | 1 | 1 |
| static phase error at the detector (ns) | ±1.8 | -0.24 |
| reference spur at 50 MHz offset (dBc) | ≤ -32 | -48.9 |
| supply power at 800 MHz (mW) | ≤ 14 | 2.27 |
| preset band and its rate at V_mid (MHz) | | 12, 801.8 |
| start error after the hold release (ns) | about 1 | 1.01 |
| vctrl ripple (mV peak to peak) | | 2.9 |
| run time of the bench at tt (minutes) | | 42 |

At ss (1.71 V, 125 °C) the same run locks (1), but its fastest band runs at 756 MHz at V_mid, so
the loop settles 6.0 ns off with a -30.9 dBc spur. These rows stand in the pending list until the
ring gets more range. At ff (1.89 V, -40 °C) the loop simulation ran past its 3300 s limit
(over 53 CPU minutes), so no ff loop figure exists. The ff loop stands in the pending list until
the specification's two-run form replaces it there.

The whole check took over 80 minutes of wall time on 8 cores, beyond the 60 minutes aimed at:
signoff starts the three loop runs (38 minutes and more each) only after the block benches
(22 to 29 minutes each).

Blocks (bench `blocks`, oscillator figures worst over -40, 27 and 125 °C at each corner's process
and supply):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| slowest band at V_mid − 0.1 V (MHz) | ≤ 600 | 486.8 | 458.0 | 520.7 |
| fastest band at V_mid + 0.1 V (MHz) | ≥ 800 | 899.9 | 808.3 | 1012.8 |
| largest band step (%) | ≤ 6 | 1.72 | 1.55 | 1.80 |
| least tuning of a band (%) | ≥ 9 | 14.2 | 12.6 | 12.1 |
| least overlap (steps) | ≥ 0.5 | 7.3 | 7.9 | 6.6 |
| band reversals | 0 | 0 | 0 | 0 |
| gap in 600 to 800 MHz within the window (%) | 0 | 0 | 5.2 (pending) | 0 |
| band range at V_mid (ratio) | plan: 2.2 | 1.97 | 1.87 | 2.03 |
| Kv at V_mid (1/V) | plan: ≤ 1.25 | 0.72 to 0.93 | 0.71 to 0.87 | 0.64 to 0.88 |
| Kpd (mV/ns) | plan: ≥ 8 | 12.1 | 11.2 | 12.0 |
| loop gain G = Kv·Kpd (10⁶/s) | plan: 10 to 13 | 8.7 to 11.2 | 8.0 to 9.8 | 7.6 to 10.6 |
| divider miscounts, N = 12 to 16 | 0 | 0 | 0 | 0 |
| end of the filter's reset phase (ns) | ≤ 17 | 14.3 | 15.7 | 13.3 |
| filter offset (mV) | ±0.5 | -0.24 | 0.16 | -0.48 |
| regulator rejection at 1 MHz (dB) | stretch ≥ 20 | 34.8 | 29.9 | 36.3 |

Output and modes (benches `outbuf` and `modes`):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| runt pulses over gate, bypass and pd toggles | 0 | 0 | 0 | 0 |
| output edges with the gate closed | 0 | 0 | 0 | 0 |
| bypass errors, from power-down and with the ring running | 0 | 0 | 0 | 0 |
| power-down current (µA) | ≤ 10 at tt | 6.4 | 7.4 | 53.8 |
| window comparator trip error over 20 mismatch samples (mV) | ≤ 1.5 | 0.75 to 2.95, three samples unmeasured (pending) | | |

The power-down current includes `ref_on`, which keeps running for the logic. At ff (-40 °C) the
53.8 µA is not judged, because the specification gives this row at tt, but it is far above the
tt figure and not yet explained.

The model rows (cold start, bandwidth, peaking, jitter, temperature ramp and the model's
agreement with the transistors) wait for the fitted model, and the logic rows wait for the logic.
The charts in `doc/img/` (tuning curves and the lock transient at tt) are drawn by `doc/plots.py`
from that run's bench folders.

## Set-up

The project needs the tools of this machine's kind: ngspice 45, OpenVAF, Icarus Verilog, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the
sign-off command. Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` has every failing item on the pending list.

```
make loop    # the transistor loop at the typical corner, with its figures
make ci      # the whole check: tests, then signoff on each configuration, then the pending list
```

`make test` runs the pytest suite of the measurements and the model. `make blocks`, `make modes`
and one target per block bench (`make ring`, `make detector`, `make divider`, `make edges`,
`make window`, `make outbuf`, `make regulator`) run at the corner given by `CORNER=tt|ss|ff`.
`make behavioural` closes the loop on the behavioural blocks of `model/`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `aitra_pll` |
| `model/` | behavioural blocks (Verilog-A and XSPICE) with the same ports |
| `benches/` | the bench scripts that signoff runs, one module a block |
| `aitra/` | simulation runner, measurements and the discrete-time loop model |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet notes, design review table, failure log and plots |
