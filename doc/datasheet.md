# Aitra datasheet

Aitra multiplies a 50 MHz reference by N = 12 to 16 and delivers 600 to 800 MHz into a 20 fF load.
It is a type-I loop. The charge pump dumps a charge proportional to the phase error on a capacitor
that is reset once a cycle, and a master-slave sampling filter hands the result to the control line
once per reference cycle, away from the pump pulse. The control voltage is the reference of a
regulator that supplies a three-stage LVT ring with 64 capacitor bands. The logic searches the band
at start-up and steps it whenever the window comparators see the control voltage leave its window,
so the static phase error stays bounded as temperature pulls the ring.

Every figure names its run and whether it comes from the schematic (transistors with junction areas
and estimated wire loads), the model (the phase-domain loop fitted to the block benches of the same
corner) or an extracted layout. The ring (the vco: pass device, three stages, bands, dummy loads and
decoupling) is drawn, and every figure below simulates its extraction (Magic, capacitance only)
with the other blocks as schematics; the README gives the ring's figures extracted against
schematic.

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| temperature | -40 to 125 °C |
| reference | 50 MHz, from a 50 Ω source with 200 ps edges |
| ratio N | 12 to 16 |
| load on clk_out | 20 fF |
| process | SKY130 (sky130A), corners tt, ss and ff |
| ring area | 93.4 × 23.4 µm (2182 µm²), the drawn vco; the other blocks are not drawn |

## Pins

The analog top is `aitra_pll` (spice/aitra_pll.sp). The logic (rtl/) drives its control pins from the
registers and reads `div`, `hi` and `lo`.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref_in | input | reference clock |
| pd | input | power-down of the analog blocks (1 = down); the logic keeps hold high whenever pd is high |
| preset | input | holds every filter node at V_mid and steers the pump away |
| hold | input | holds the divider, loads n and clears the detector's flops, so the first edges after the release are compared as a pair |
| bypass | input | selects the reference path at clk_out |
| gate_en | input | opens the ring path of the output buffer |
| n4 to n0 | input | ratio N, binary |
| band5 to band0 | input | ring band, binary (1 adds capacitance, so a higher code is slower) |
| clk_out | output | clock output |
| ref_on | output | buffered reference that pd never stops; it clocks the logic |
| hi, lo | output | window comparators: vctrl above or below the window |
| div | output | divided clock, for the logic's counter and watchdog |

## Registers

Writes are synchronous to `ref_on`. The Logic note gives every field and rule.

| register | address | bits | reset |
|---|---|---|---|
| CTRL | 0 | 0 enable, 1 bypass, 2 power_down, 3 restart (self-clearing) | 0x04 |
| RATIO | 1 | 4:0 n, 12 to 16; other values are refused and set bad_ratio | 16 |
| STATUS | 2 | 0 lock, 1 loss_of_lock (sticky, write 1 to clear), 2 no_band_fits, 3 bad_ratio, 7:4 state | 0x00 |
| BAND | 3 | 5:0 band in use, 6 force (test only) | 0x20 |

## Programming

- Power-up: after reset the block is powered down with the reference buffer running. Write RATIO,
  then CTRL = 0x01 (enable, power_down clear). The sequencer waits 1 µs for the biases, searches the
  band in six trials of 64 reference cycles, closes the loop and asserts lock after two good gates.
  clk_out stays low until lock.
- Ratio change: write RATIO while running. The gate closes at once, the divider is held two cycles
  later, and the sequence runs again without setting loss_of_lock.
- Power-down: write CTRL with power_down set. The gate closes at the write and pd reaches the blocks
  two reference cycles later.
- Bypass: CTRL bit 1 puts the reference on clk_out through its own retimed path. It works from reset,
  during start-up and after a failed calibration.
- Status: loss_of_lock is set after two bad gates, when the window is left and no band fits, or when
  the reference stops for four divided cycles. no_band_fits is set when the search or the tracker runs
  out of bands.

## Performance

The results note holds every row and figure of the sign-off run at tt, ss and ff
with its limit and source, and the README names that run. Figures from other runs are named where
they are given.

| figure | source |
|---|---|
| band range, steps, tuning, overlap, window coverage | extracted ring, ring sweep of bench blocks at -40, 27 and 125 °C |
| fastest band with the ring supply held at 1.5 V | extracted ring alone, bench osc of the vco's own sign-off at -40, 27 and 125 °C |
| Kpd, pump match, filter offset and phase edges, V_mid move while preset | schematic, detector bench, with the window block making vmid and loading vctrl in the transfer run |
| half-window in detector time | schematic, the window bench's trips with the pump's measured window current over the detector's Kpd of vctrl - vmid (bench blocks) |
| bandwidth, peaking, cold start, temperature ramp | model, fitted by bench blocks at the same corner |
| jitter | model estimate from impulse sensitivity and .noise at tt (bench blocks); ngspice has no periodic noise analysis and its devices are silent in transient |
| lock, static phase, spur, power, step agreement, fitted G | extracted ring with the other blocks as schematics, the whole transistor loop of the loop bench from presets, with w2 held until one cycle before its settled window (a start error aimed at 1 ns or more, 0.95 ns at ss, ten windowed cycles, a 1 ns step) |
| phase error and spur at the trip points | trip decks of the loop bench (every block as transistors but the ring, whose behavioural core is fitted to the extracted ring's table, the level shifter, divider and output buffer, from presets with w2 held at its balance, a 0.005 ns-a-cycle ramp from 0.2 ns inside each predicted trip to 0.3 ns past it), plus the band-switch hit from the extracted ring's own switch run and the window_trip limit over Kpd |
| runts, gated edges, bypass, power-down current | outbuf bench (schematic) and modes bench (extracted ring, the other blocks as schematics) |
| trip error under mismatch | schematic, window bench over 20 seeded samples at tt |
| logic | Icarus reset test and the logic bench around the model at tt |
| setup and hold slack, routing | the logic through OpenROAD-flow-scripts' stock flow on sky130hd, timed at the hd library's slowest (ss, 100 °C, 1.60 V) and fastest (ff, -40 °C, 1.95 V) views with 5% derate; the library has no 125 °C view |

## Limits of use

- The trip error of the window comparators under mismatch reads 0.27 to 2.66 mV over 19 of 20
  samples at tt against its 1.5 mV row, and in sample 16 the lo comparator did not switch within the
  bench's ±0.5 mV staircase (sign-off runs of 26527a4 and 7c61b42). The row stands in the pending list after four
  recorded attempts. A trip moved by 2.7 mV shifts the tracker's decision by about 0.16 ns of phase
  at Kpd 17 mV/ns. At ss, 1.71 V and -40 °C the nominal trip error reads 0.564 mV (same run).
- The ring's band-switch hit measures 0.16 to 0.26 ns against 0.15 ns in the plan (extracted
  ring). With it and the comparators' trip error (the window_trip limit over Kpd), the static error
  where hi or lo has held for four cycles reads 1.44 to 1.73 ns against 1.8 ns (same run), with
  0.07 ns to spare at the ss lo trip. The hit grows with the capacitance of the band's top bit, which
  is why the band range at V_mid stays at 2.04 at ss against the plan's 2.15.
- The reference spur follows the charge that the pump's off currents and the comparators' auto-zero
  leave on vreg and vctrl: -41.2 to -42.6 dBc at the preset band (same run) against -32 dBc. The two
  cancel near the hi trip and add near the lo trip, where the trip decks read -37.4, -34.3 and
  -38.0 dBc at tt, ss and ff about 0.1 ns inside it (run of 7c61b42).
- The comparators' switch charge moves the control line's mean by -0.34, -0.16 and -0.79 mV at tt,
  ss and ff (kick run of the window bench, same run), against an aim of 0.1 mV.
- In power-down vreg is held within 8 mV of vss at every corner, also at 125 °C (modes bench, same
  run). The leakage at 125 °C reaches 53 µA at ff, where the specification gives no bound.
- The window's reference charges for about 1 µs after power-down ends (schematic, a hand run of the
  window bench's trip deck at tt with mismatch sample 1 and 15 settling cycles, whose hi trip read
  about 15.4 mV at cycle 22 against 20.5 mV settled), well inside the 8.8 µs of the band search.
- Only the ring is drawn among the analog blocks: the other blocks' figures carry estimated wire
  loads, not extracted ones. The logic is routed (1000 cells, 8478 µm² on sky130hd), but its
  timing stands on the hd library's views at 100 °C and -40 °C, since the kit gives none at 125 °C.

## Plots

- `doc/img/tuning_curves.png`: tuning curves of the bands (bench blocks).
- `doc/img/lock_transient.png`: lock transient and the 1 ns reference step at tt (whole transistor loop of the loop bench).
- `doc/img/phase_noise.png`: phase noise by source at tt, from the jitter estimate.
- `doc/img/vco_layout.png`: the drawn ring (`make layout-image`).
- `doc/img/logic_layout.png`: the routed logic (`make flow-image`, from the flow's final GDS).
