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

RESULTS_TABLE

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
