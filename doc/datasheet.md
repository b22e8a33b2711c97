# Aitra datasheet

Aitra is a ring-oscillator clock generator for systems on chip in SKY130 (sky130A). It multiplies a
50 MHz reference by N = 12 to 16 and delivers 600 to 800 MHz into a 20 fF load from a single 1.8 V
supply, over -40 to 125 °C. The IP has two parts, an analog top (`aitra_pll`, ten transistor
blocks) and a logic block (`aitra_logic`, synthesizable SystemVerilog) that drives the analog top's
control pins from a small register file.

The loop is type I. The charge pump dumps a charge proportional to the phase error on a capacitor
that is reset once a cycle, and a master-slave sampling filter hands the result to the control line
(vctrl) once per reference cycle, away from the pump pulse. The control voltage is the reference of
a regulator that supplies a three-stage LVT ring, and 6-bit capacitor bands set the ring's coarse
frequency. At start-up the logic searches the band with a gated counter. In lock, two window
comparators watch vctrl around its mid-point (V_mid), and the logic steps the band by one code when
vctrl leaves the window. This keeps the static phase error bounded as temperature pulls the ring.

```
 ref_in --50R--> refbuf --ref--+--> pfd --up/dn--> chargepump --vp--> sampfilt --vctrl--+--> regulator --pass_gate--+
                 |             |                     ^ vreg   | iwin      ^ vmid           |                          |
                 | ref_on      +----------------------------------------------------------+--> wincomp --hi/lo--> logic
                 v                                                                                                   |
 clk_out <-- outbuf <--------------- ring <-- vco (pass device, ring, bands) <--------------------------------------+
 (20 fF)      ^ gate_en, bypass           \--> levelshift --> divider --div--> pfd
```

The logic is clocked by `ref_on`, the reference buffer's output, which power-down never stops. The
divided clock `div` clocks only the band search's gated counter and the reference watchdog. The
output buffer passes the ring's clock to clk_out only while gate_en is high, which the logic holds
high exactly while lock is set, and the bypass pin selects a retimed copy of the reference instead.

Every measured figure in this datasheet names the run that made it. Figures come from the model (the
phase-domain loop fitted per corner to that run's block benches), from the schematic (transistors
with junction areas and estimated wire loads) or from the extracted layout. The ring (cell `vco`) is
the only analog block that is drawn, and every transistor bench simulates its extraction (Magic,
capacitance only) with the other blocks as schematics, except the trip decks, which use a ring core
fitted to it.

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.71 to 1.89 V, one supply for the analog top and the logic |
| temperature | -40 to 125 °C |
| reference at ref_in | 50 MHz, 0 to vdd from a 50 Ω source with edges of about 200 ps (10 to 90%) |
| ratio N | 12 to 16, so clk_out runs at 600, 650, 700, 750 or 800 MHz |
| load on clk_out | 20 fF |
| process | SKY130 (sky130A) |
| sign-off corners | tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, high R and C), ff (1.89 V, -40 °C, low R and C) |

## Pins of the analog top

The analog top is the subcircuit `aitra_pll` in spice/aitra_pll.sp. Every pin is in the vdd domain
and swings from vss to vdd. The ring, the level shifter's first stage and the output buffer's
restorer run from the internal regulated supply vreg, which is not a pin. The loads below are the
gate area that each input drives in the schematic and the wire estimates that the top and the blocks
already carry.

| pin | direction | driven by or driving | load or drive | function |
|---|---|---|---|---|
| vdd | supply | chip supply | see Integration | 1.8 V supply of every block |
| vss | supply | chip ground | | ground |
| ref_in | input | reference source | Schmitt input pair of about 6 fF and a 5 fF pad-route estimate | 50 MHz reference |
| clk_out | output | chip clock tree | inverter of 3 µm n and 6 µm p width, simulated into 20 fF | clock output, low while the gate is closed |
| ref_on | output | logic clock | output stage sized for about 40 fF of logic clock and bypass path, with 28 fF of wire estimates already on it inside the top | buffered reference that pd never stops |
| div | output | logic | 18 fF of wire estimates inside | divided ring clock, for the band search's counter and the watchdog |
| hi | output | logic | simulated with 5 fF | vctrl above the window, asynchronous |
| lo | output | logic | simulated with 5 fF | vctrl below the window, asynchronous |
| pd | input | logic | 8.5 µm² of gate | power-down of the analog blocks (1 = down), ref_on keeps running, and the logic keeps hold high whenever pd is high |
| preset | input | logic | 1.3 µm² of gate | holds every filter node at V_mid and steers the pump away |
| hold | input | logic | 2.5 µm² of gate | holds the divider, loads n and clears the detector's flops, so that the first edges after the release are compared as a pair |
| bypass | input | logic | 0.44 µm² of gate | selects the reference path at clk_out |
| gate_en | input | logic | 0.19 µm² of gate | opens the ring path of the output buffer |
| n4 to n0 | input | logic | pass gates of the divider's load latches (diffusion) | ratio N, binary |
| band5 to band0 | input | logic | 0.62 µm² of gate each, the first inverter of the bit's driver inside the ring | ring band, binary, where 1 adds capacitance, so a higher code is slower |

## Pins of the logic

The logic's top is the module `aitra_logic` (rtl/aitra_logic.f lists its sources in compile order).
It runs from the hd standard cells' rails, which must be the same 1.8 V supply as vdd, because its
outputs drive the analog pins directly. The flow times every input from a sky130_fd_sc_hd__buf_2 and
loads every output with 10 fF.

| port | direction | width | clock | timing in the flow | function |
|---|---|---|---|---|---|
| ref_on | input | 1 | clock | 50 MHz | reference clock from the analog top |
| div | input | 1 | clock | 110 MHz | divided clock from the analog top |
| rst_n | input | 1 | asynchronous | false path, synchronised in each domain | reset, active low |
| hi, lo | input | 1 each | asynchronous | false path, two-flop synchronisers | window comparators |
| reg_write | input | 1 | ref_on | 8 ns input delay | register write strobe |
| reg_addr | input | 2 | ref_on | 8 ns input delay | register address |
| reg_wdata | input | 8 | ref_on | 8 ns input delay | write data |
| reg_rdata | output | 8 | ref_on | 8 ns output delay, combinational from reg_addr | read data |
| pd, preset, hold, bypass, gate_en | output | 1 each | ref_on | 10 ns output delay | to the analog pins of the same names |
| n | output | 5 | ref_on | 10 ns output delay | to n4 to n0 |
| band | output | 6 | ref_on | 10 ns output delay | to band5 to band0 |
| lock, loss_of_lock, no_band_fits, bad_ratio | output | 1 each | ref_on | 10 ns output delay | status, as in STATUS |
| state | output | 4 | ref_on | 10 ns output delay | sequencer state, as in STATUS |

The register port is synchronous to ref_on, so the chip's bus must be brought into the ref_on domain
before it reaches the port. The flow gives the chip 8 ns (40% of the reference period) on each side
of the port. Every flop is reset asynchronously, so every output is known during reset whether a
clock runs or not. The bypass path works from reset, since ref_on runs with power_down set.

## Registers

Writes are sampled on the rising edge of ref_on when reg_write is high. Unlisted bits read 0 and are
ignored. CTRL is written whole, so every write sets enable, bypass and power_down together.

| register | address | bits | reset |
|---|---|---|---|
| CTRL | 0 | 0 enable, 1 bypass, 2 power_down, 3 restart (write only, reads 0) | 0x04 |
| RATIO | 1 | 4:0 n, 12 to 16 | 0x10 (16) |
| STATUS | 2 | 0 lock, 1 loss_of_lock, 2 no_band_fits, 3 bad_ratio, 7:4 state | 0x00 |
| BAND | 3 | 5:0 band in use (the forced band while forced), 6 force | 0x20 |

- A RATIO write outside 12 to 16 is refused. n keeps its value and bad_ratio is set. An accepted
  write clears bad_ratio, and writing 1 to STATUS bit 3 also clears it.
- loss_of_lock is sticky and is cleared by writing 1 to STATUS bit 1.
- no_band_fits is cleared when a new start-up begins.
- A BAND write sets the forced band (bits 5:0) and the force bit. The force bit overrides the band
  at once and stops the tracker. It is meant for test, with the loop open or the gate closed.

| state | code | pd | preset | hold | meaning |
|---|---|---|---|---|---|
| OFF | 0 | 1 | 1 | 1 | power_down set |
| IDLE | 1 | 0 | 1 | 1 | powered, enable clear |
| POWER | 2 | 0 | 1 | 1 | 50 cycles (1 µs) for bias and regulator, n loads |
| SETTLE | 3 | 0 | 1 | 0 | 4 cycles on the trial band |
| TRIAL | 4 | 0 | 1 | 0 | 64-cycle gate, then the count returns |
| CLOSE | 5 | 0 | 1 | 1 | 4 cycles with the final band and the divider held |
| ACQUIRE | 6 | 0 | 0 | 0 | loop closed, waiting for lock |
| LOCKED | 7 | 0 | 0 | 0 | lock and gate_en high |
| DRAIN | 8 | as before | as before | as before | 2 cycles with the gate closed before a commanded change |

## Programming

### Power-up

After reset the analog blocks are powered down and the reference buffer runs, so ref_on clocks the
logic. Write RATIO, then CTRL = 0x01 (enable set, power_down clear). The sequencer waits 50 reference
cycles (1 µs) in POWER for the biases and the regulator, then searches the band in six trials. The
search is binary from code 32. A trial keeps its bit when the count over the 64-cycle gate is above
64, because the ring then runs fast and a higher code adds capacitance. One trial takes 73 reference
cycles, so the six take 8.8 µs. After CLOSE the preset and the divider hold are released on the same
reference edge, and lock asserts after two consecutive gates of 64 ± 1 divided edges with neither
comparator set at the end of the gate. The lock detector is blanked for 16 cycles after the loop
closes, and its gates run back to back, one about every 70 cycles. clk_out stays low until lock.

### Ratio change and restart

Write RATIO while the loop runs, or write CTRL = 0x09 (restart with enable kept set). Either is a
commanded change. Lock and gate_en fall at the write edge, the outputs hold for two cycles in DRAIN,
so that the divider is held and the band moves only after the gate has been closed for two cycles,
and the whole sequence from POWER runs again. A commanded change does not set loss_of_lock. Restart
acts only while the loop is starting or running, not in OFF or IDLE.

### Power-down

Write CTRL = 0x04. gate_en falls at the write edge and pd reaches the analog blocks exactly two
reference cycles (40 ns) later. ref_on keeps running, so the registers stay readable and bypass
stays available. To leave power-down, write CTRL = 0x01, which starts the power-up sequence. Writing
CTRL = 0x00 instead leaves the blocks powered with the loop held in IDLE.

### Bypass

CTRL bit 1 puts the reference on clk_out through its own retimed path in the output buffer. Bypass
is a plain register output clocked by ref_on, so it works from reset, during start-up and after a
failed calibration, whatever the sequencer does. The output buffer closes the ring path before it
opens the reference path, and the output bench checks that no runt appears for enable and bypass
toggles at every phase.

### Status and loss of lock

loss_of_lock is set by two consecutive gates outside 64 ± 1, by the tracker at an end code, and by
the reference watchdog. Either of the first two drops lock and returns the sequencer to ACQUIRE with
the loop still closed. The watchdog fires after 4 divided cycles with no reference edge and clears
lock and gate_en asynchronously, and the sequencer waits for two good gates again once the reference
is back. no_band_fits is set by the tracker at an end code and by a gate whose count is short at
code 0 or long at code 63. After 4 synchronised cycles outside the window the tracker steps the band
by one (hi means the ring is slow, so the code goes down) and then holds for 32 cycles.

### Times

| event | time | source | run |
|---|---|---|---|
| bias and regulator wait (POWER) | 1 µs | RTL, 50 reference cycles | RTL constant |
| band search, six trials | 8.8 µs | RTL, 6 × 73 reference cycles | RTL constant |
| lock gates after the loop closes | two gates of 64 cycles, one about every 70 | RTL | RTL constant |
| cold start to lock, band search included, worst and best N | 12.99 and 12.95 µs at tt, 14.39 and 12.95 µs at ss, 14.37 and 12.93 µs at ff | model with the logic | CI run of 5f49845, 2026-12-23 |
| lock after enable, N = 13, tt | 13.0 µs | logic bench around the model | by hand on 15da674, 2026-12-20, before the watchdog's release changed |
| lock after a RATIO write or restart while locked, N = 12 to 16, tt | 13.0 to 14.4 µs | logic bench around the model | by hand on 15da674, 2026-12-20, before the watchdog's release changed |
| lock after a 400 ns reference stop that returns 8 ns early, N = 12 | 2.92 µs after the return | logic bench around the model | CI run of 5f49845, 2026-12-23 |
| lock after an 80 ns reference stop in the first trial, N = 12, -40 °C | 10.62 to 12.06 µs after the stop | logic bench around the model | CI run of 5f49845, 2026-12-23 |
| power-down entry, gate_en fall to pd rise | 2 reference cycles, checked to 2.00 ± 0.05 | logic bench around the model | CI run of 5f49845, case power_down_from_lock passed |
| window reference recharge after power-down | about 1 µs | schematic, window bench trip deck at tt, mismatch sample 1 | by hand after the sign-off run of d0f9e96, 2026-12-21, on an earlier cut of the comparators |

## Performance

The table below is written by doc/results.py from the sign-off run's table and the specification's
limits. The worst margin is the distance to the nearer limit over the corners where the row applies,
in the row's unit and as a share of the limit, and it is positive where the row is met. A row that
the specification gives at tt alone shows a dash at ss and ff. The results note (doc/results.md)
holds the bench figures behind the rows and the plan's block targets.

<!-- Begin of the table written by doc/results.py: edits between these markers are lost. -->
Every figure in this table comes from the CI run of 5f49845 (bash .ci/run on a clean clone, 2026-12-23, 8 cores).

| figure | row | limit | tt | ss | ff | worst margin | source | run | status |
|---|---|---|---|---|---|---|---|---|---|
| **Oscillator** | | | | | | | | | |
| slowest band at the lowest control voltage, worst over temperature (MHz) | `range_low` | ≤ 600 | 481.9 | 472.5 | 484.7 | +115 (+19.2%) at ff | extracted ring | CI 5f49845 | met |
| fastest band at the highest control voltage, worst over temperature (MHz) | `range_high` | ≥ 800 | 1024 | 909.8 | 1159 | +110 (+13.7%) at ss | extracted ring | CI 5f49845 | met |
| largest step between adjacent bands at V_mid (%) | `band_step` | ≤ 6 | 2.077 | 1.775 | 2.311 | +3.69 (+61.5%) at ff | extracted ring | CI 5f49845 | met |
| least tuning of a band over the control range (%) | `band_tuning` | ≥ 9 | 17.18 | 15.18 | 16.27 | +6.18 (+68.7%) at ss | extracted ring | CI 5f49845 | met |
| least overlap of adjacent bands (steps) | `band_overlap` | ≥ 0.5 | 7.507 | 7.859 | 6.31 | +5.81 (+1161.9%) at ff | extracted ring | CI 5f49845 | met |
| adjacent bands out of frequency order | `band_order` | ≤ 0 | 0 | 0 | 0 | 0 | extracted ring | CI 5f49845 | met |
| largest gap in 600 to 800 MHz that no band reaches within the window (%) | `window_coverage` | ≤ 0 | 0 | 0 | 0 | 0 | extracted ring | CI 5f49845 | met |
| wrong divisions for N = 12 to 16 up to the ring's highest frequency | `divider_range` | ≤ 0 | 0 | 0 | 0 | 0 | schematic | CI 5f49845 | met |
| ring supply rejection at 1 MHz (dB) | `regulator_rejection` | ≥ 20 (stretch) | 36.48 | 32.04 | 37.59 | +12 (+60.2%) at ss | schematic | CI 5f49845 | met |
| vreg's step into the ring against the fitted ring load (%) | `regulator_fitted_load` | ≤ 10 | 6.4 | 5.384 | 7.675 | +2.32 (+23.2%) at ff | schematic | CI 5f49845 | met |
| **Detector, filter and window** | | | | | | | | | |
| detector gain, lowest over temperature (mV/ns) | `kpd_min` | ≥ 14 | 16.67 | 15.11 | 16.84 | +1.11 (+7.9%) at ss | schematic | CI 5f49845 | met |
| up against down pump current (%) | `pump_mismatch` | ≥ -5 and ≤ 5 | 0.6532 | -0.7788 | 1.707 | +3.29 (+65.9%) at ff | schematic | CI 5f49845 | met |
| filter offset that the comparators can't see (mV) | `filter_offset` | ≥ -0.5 and ≤ 0.5 | -0.1901 | -0.1055 | -0.02271 | +0.31 (+62.0%) at tt | schematic | CI 5f49845 | met |
| end of the filter's reset after the rising reference edge (ns) | `filter_reset_end` | ≤ 17 | 14.27 | 15.72 | 13.32 | +1.28 (+7.6%) at ss | schematic | CI 5f49845 | met |
| move of vmid while preset (mV) | `vmid_preset_move` | ≤ 1 | 1.177e-05 | 1.721e-05 | 6.31e-06 | +1 (+100.0%) at ss | schematic | CI 5f49845 | met |
| comparator half-window in detector time (ns) | `window_half` | ≥ 1.235 and ≤ 1.365 | 1.326 | 1.312 | 1.269 | +0.0341 (+2.8%) at ff | schematic | CI 5f49845 | met |
| trip error under mismatch, 20 samples (mV) | `window_trip` | ≤ 1.5 | 0.2124 to 2.755 over 19 of 20 samples |  |  | -1.26 (-83.7%) at tt sample 4 | schematic | CI 5f49845 | pending |
| trip error at ss, 1.71 V, -40 °C (mV) | `window_cold` | ≤ 1.5 | 0.5618 at ss temp=-40 |  |  | +0.938 (+62.5%) at ss temp=-40 | schematic | CI 5f49845 | met |
| comparators' move of the control line's mean (mV) | `window_kick` | ≤ 0.1 | 0.342 | 0.1684 | 0.7892 | -0.689 (-689.2%) at ff | schematic | CI 5f49845 | pending |
| **Loop dynamics** | | | | | | | | | |
| closed-loop bandwidth, lowest over N (MHz) | `bandwidth_low` | ≥ 2 | 4.422 | 3.906 | 4.477 | +1.91 (+95.3%) at ss | model | CI 5f49845 | met |
| closed-loop bandwidth, highest over N (MHz) | `bandwidth_high` | ≤ 5 | 4.637 | 4.293 | 4.575 | +0.363 (+7.3%) at tt | model | CI 5f49845 | met |
| closed-loop peaking, worst over N (dB) | `peaking` | ≤ 1.5 | 1.364 | 1.163 | 1.278 | +0.136 (+9.1%) at tt | model | CI 5f49845 | met |
| lowest bandwidth with the pump refitted (MHz) | `model_bandwidth_pump` | ≥ 2 | 4.419 | 3.931 | 4.487 | +1.93 (+96.6%) at ss | model, pump refitted from the schematic | CI 5f49845 | met |
| cold start to lock, band search included, worst N (µs) | `cold_start` | ≤ 20 | 12.99 | 14.39 | 14.37 | +5.61 (+28.0%) at ss | model | CI 5f49845 | met |
| cycles unlocked in the -40 to 125 to -40 °C ramp in 100 µs | `ramp_lock` | ≤ 0 | 0 | 0 | 0 | 0 | model | CI 5f49845 | met |
| largest static phase error in the same ramp (ns) | `ramp_phase` | ≤ 2 | 1.321 | 1.225 | 1.282 | +0.679 (+33.9%) at tt | model | CI 5f49845 | met |
| rms jitter, 100 kHz to 25 MHz, at 800 MHz (ps) | `jitter` | ≤ 12 | 6.874 | – | – | +5.13 (+42.7%) | model | CI 5f49845 | met |
| the same estimate against the stretch goal (ps) | `jitter_stretch` | ≤ 9 (stretch) | 6.874 | – | – | +2.13 (+23.6%) | model | CI 5f49845 | met |
| **Transistor loop** | | | | | | | | | |
| settled lock of the transistor loop | `lock_typical` | ≥ 1 | 1 | – | – | 0 | extracted ring, other blocks schematic | CI 5f49845 | met |
| settled lock of the transistor loop | `lock_corners` | ≥ 1 | 1 | 1 | 1 | 0 | extracted ring, other blocks schematic | CI 5f49845 | met |
| static phase error at the detector, preset band (ns) | `static_phase` | ≥ -1.8 and ≤ 1.8 | 0.2517 | 0.8443 | 0.6887 | +0.956 (+53.1%) at ss | extracted ring, other blocks schematic | CI 5f49845 | met |
| reference spur at the output, preset band (dBc) | `reference_spur` | ≤ -32 | -43.26 | -41.22 | -41.95 | +9.22 (+28.8%) at ss | extracted ring, other blocks schematic | CI 5f49845 | met |
| supply power in lock at 800 MHz into 20 fF (mW) | `power` | ≤ 14 | 3.102 | – | – | +10.9 (+77.8%) | extracted ring, other blocks schematic | CI 5f49845 | met |
| model against transistors, 1 ns step (%) | `model_agreement` | ≤ 20 | 3.681 | 6.653 | 7.419 | +12.6 (+62.9%) at ff | extracted ring, other blocks schematic | CI 5f49845 | met |
| G fitted to the transistor step against the model's (%) | `model_gain_fit` | ≤ 10 | 2.323 | 6.775 | 8.611 | +1.39 (+13.9%) at ff | extracted ring, other blocks schematic | CI 5f49845 | met |
| static phase error at the hi trip, hit and trip error included (ns) | `phase_at_trip_high` | ≤ 1.8 | 1.402 | 1.488 | 1.329 | +0.312 (+17.3%) at ss | schematic, ring core fitted to the extracted ring | CI 5f49845 | met |
| static phase error at the lo trip, hit and trip error included (ns) | `phase_at_trip_low` | ≥ -1.8 | -1.541 | -1.553 | -1.519 | +0.247 (+13.7%) at ss | schematic, ring core fitted to the extracted ring | CI 5f49845 | met |
| reference spur 0.1 ns inside either trip, the worse (dBc) | `spur_at_trips` | ≤ -32 | -37.6 | -34.02 | -38.16 | +2.02 (+6.3%) at ss | schematic, ring core fitted to the extracted ring | CI 5f49845 | met |
| **Output and power-down** | | | | | | | | | |
| output runts over enable and bypass toggles | `no_runt` | ≤ 0 | 0 | 0 | 0 | 0 | schematic | CI 5f49845 | met |
| output edges while the gate is closed | `gated_output` | ≤ 0 | 0 | 0 | 0 | 0 | schematic | CI 5f49845 | met |
| reference edges missing or misplaced in bypass | `bypass` | ≤ 0 | 0 | 0 | 0 | 0 | extracted ring, other blocks schematic | CI 5f49845 | met |
| supply current in power-down, ref_on running with nothing on it outside the top (µA) | `power_down` | ≤ 10 | 6.354 | – | – | +3.65 (+36.5%) | extracted ring, other blocks schematic | CI 5f49845 | met |
| supply current in power-down, ref_on running with nothing on it outside the top (µA) | `power_down_corners` | ≤ 10 | – | 7.835 | 6.509 | +2.17 (+21.7%) at ss | extracted ring, other blocks schematic | CI 5f49845 | met |
| vreg in power-down (mV) | `power_down_vreg` | ≤ 20 | 0.01376 | 0.2996 | 0.001204 | +19.7 (+98.5%) at ss | extracted ring, other blocks schematic | CI 5f49845 | met |
| vreg in power-down at 125 °C (mV) | `power_down_vreg_hot` | ≤ 20 | 1.757 | 0.2996 | 7.703 | +12.3 (+61.5%) at ff | extracted ring, other blocks schematic | CI 5f49845 | met |
| **Logic** | | | | | | | | | |
| failed checks of the logic bench around the model | `logic_bench` | ≤ 0 | 0 | – | – | 0 | RTL with the model | CI 5f49845 | met |
| cases run by the logic bench | `logic_cases` | ≥ 6 | 15 | – | – | +9 (+150.0%) | RTL with the model | CI 5f49845 | met |
| logic outputs unknown after reset | `reset_known` | ≤ 0 | 0 | – | – | 0 | RTL | CI 5f49845 | met |
| worst setup slack, slow and fast views (ns) | `setup_slack` | ≥ 0 | 1.333 | – | – | +1.33 | routed logic layout | CI 5f49845 | met |
| worst hold slack, slow and fast views (ns) | `hold_slack` | ≥ 0 | 0.09838 | – | – | +0.0984 | routed logic layout | CI 5f49845 | met |
| violations after detailed routing | `routed_clean` | ≤ 0 | 0 | – | – | 0 | routed logic layout | CI 5f49845 | met |
<!-- End of the table written by doc/results.py. -->

The sources are as follows:

- The ring's bands are read on the extracted ring by the ring sweep of the blocks bench at -40, 27
  and 125 °C. The fastest band with the ring supply held at 1.5 V is read on the extracted ring
  alone by the vco's own sign-off at the same temperatures (900.2 MHz at ss, the worst corner, in
  the CI run of 5f49845).
- Kpd, pump match, filter offset, reset end and the V_mid move come from the detector bench on the
  schematic, with the window block making vmid and loading vctrl in the transfer run. The
  half-window in detector time is the window bench's trips with the pump's measured window current
  over the detector's Kpd of vctrl - vmid.
- Bandwidth, peaking, cold start and the temperature ramp come from the model fitted by the same
  corner's block benches. The jitter is the model's estimate from impulse sensitivity and .noise at
  tt, because ngspice has no periodic noise analysis and its devices are silent in transient.
- Lock, static phase, spur, power, the step agreement and the fitted G come from the whole
  transistor loop of the loop bench, started from presets, with w2 held until one cycle before its
  settled window.
- The phase error and spur at the trip points come from the trip decks of the loop bench (every
  block as transistors but the ring, whose behavioural core is fitted to the extracted ring's table,
  the level shifter, the divider and the output buffer), plus the band-switch hit from the extracted
  ring's own switch run and the window_trip limit over Kpd.
- Runts and gated edges come from the output buffer bench on the schematic, and bypass and the
  power-down figures from the modes bench (extracted ring, other blocks schematic). The power-down
  current includes the 5.6 to 6.2 µA that ref_on draws while it runs with nothing on it outside the
  top.
- The trip error under mismatch is the window bench over 20 seeded samples at tt.
- The logic rows come from the Icarus reset test, the logic bench around the model, and the flow.

## Integration

### Supplies and decoupling

vdd is the only supply. The analog blocks draw 2.80 to 3.44 mW in lock at 800 MHz into 20 fF (1.6 to
1.8 mA, whole transistor loop, CI run of 5f49845), and 6.4 to 7.8 µA in power-down with nothing on
ref_on outside the top (modes bench, same run); the logic's clock load on ref_on adds its switching
current, C·vdd·50 MHz. The regulator makes the ring's supply vreg from vdd through an LVT pass device, and a
10 × 10 µm MIM capacitor on vreg inside the drawn ring is its decoupling, kept small so that the
supply pole stays well above the regulator's crossover. The regulator's compensation capacitor (11 × 11 µm
MIM) is tied to vdd, so that the pass gate follows supply ripple, and the ring supply's rejection at
1 MHz reads 32.0 to 37.6 dB (regulator bench, same run). Every bench drives vdd from an ideal
source, so the decoupling of vdd that the chip must give has not been derived. No supply impedance,
package or bond wire has been simulated.

### Area and what is drawn

The ring (cell `vco`, with its pass device, three stages with their delay resistors, the 6-bit
bands with a driver for each band bit, the copies of the ring's loads on n1 and n2, and the vreg
decoupling capacitor) is drawn in 114.4 × 23.4 µm (2670 µm², as built and signed off in the CI run
of 5f49845). It is clean in DRC (the
kit's KLayout deck and Magic's rules) and LVS, and every port is labelled on metal in the top cell.
The other nine analog blocks (reference buffer, detector, pump, filter, regulator, level shifter,
divider, window comparators and output buffer) are not drawn. Their figures carry estimated wire
loads on their internal nodes and between blocks (for example 25 fF on ref and 8 fF on the ring's
route to the level shifter and the output buffer), not extracted ones, and their area is not known.

### Logic

The logic goes through OpenROAD-flow-scripts' stock flow on sky130hd to a routed and filled layout.
It has 1000 cells in 8478 µm² of cell area on a die of 134.35 × 134.35 µm (18050 µm², its core sized
for 40% utilisation), from the flow bench of the CI run of 5f49845 and the flow's own metrics in
that run. The flow times and repairs the logic at the hd library's slowest view (ss, 100 °C, 1.60 V)
and its fastest (ff, -40 °C, 1.95 V), with 5% derate on every delay at both, because the kit gives
no 125 °C view. ref_on is a 50 MHz clock and div a 110 MHz one, above the rate of about 100 MHz that
it reaches during the band search at ff and -40 °C. Each crossing between them is bounded to 9.09 ns
with clock latency left out and has no hold check. The worst setup slack reads 1.333 ns and the
worst hold slack 0.098 ns, with no violation after detailed routing (same run, and the same figures
by hand on ddeaad2).

## Limits of use

- The trip error of the window comparators under mismatch reads 0.21 to 2.76 mV over 19 of 20
  samples at tt against its 1.5 mV row, and in sample 14 a comparator did not switch within the
  bench's ±0.5 mV staircase (window bench on the schematic, CI run of 5f49845). The row is pending
  after four recorded attempts. A trip moved by 2.8 mV shifts the tracker's decision by about
  0.16 ns of phase at Kpd 17 mV/ns. At ss, 1.71 V and -40 °C the trip error without mismatch reads
  0.562 mV (schematic, same run).
- The ring's band-switch hit reads 0.025 to 0.046 ns (extracted ring, same run), since each band
  bit has a driver inside the ring whose turn-off lags its turn-on. With it and the comparators'
  trip error (the window_trip limit over Kpd), the static error where hi or lo has held for four
  cycles reads 1.33 to 1.55 ns against 1.8 ns, with 0.25 ns to spare at the ss lo trip (trip decks
  on the schematic blocks with the ring core fitted to the extraction, same run). The band range at
  V_mid stays at 2.04 at ss against the plan's 2.15, because the unit capacitor was kept small
  against the larger hit of the ring without drivers.
- The reference spur follows the charge that the pump's off currents and the comparators' auto-zero
  leave on vreg and vctrl. It reads -41.2 to -43.3 dBc at the preset band against -32 dBc. The two
  cancel near the hi trip and add near the lo trip, where the trip decks read -37.6, -34.0 and
  -38.2 dBc at tt, ss and ff about 0.1 ns inside it (whole loop and trip decks, CI run of 5f49845).
- The comparators' switch charge moves the control line's mean by -0.34, -0.17 and -0.79 mV at tt,
  ss and ff against an aim of 0.1 mV (kick run of the window bench on the schematic, CI run of
  5f49845). The row is pending.
- In power-down vreg is held within 8 mV of vss at every corner, also at 125 °C (modes bench,
  extracted ring, CI run of 5f49845). The leakage at 125 °C reaches 66.6 µA at ff (same run), where
  the specification gives no bound.
- The window's reference charges for about 1 µs after power-down ends, well inside the 8.8 µs of the
  band search. This comes from a hand run of the window bench's trip deck at tt on the schematic with
  mismatch sample 1 and 15 settling cycles, whose hi trip read about 15.4 mV at cycle 22 against
  20.5 mV settled. That run was made after the sign-off run of d0f9e96 (2026-12-21) on an earlier cut
  of the comparators and has not been repeated on the present one.
- Only the ring is drawn among the analog blocks. The other blocks' figures carry estimated wire
  loads, not extracted ones.
- The logic is routed (1000 cells, 8478 µm² on sky130hd), but its timing stands on the hd library's
  views at 100 °C and -40 °C, since the kit gives none at 125 °C.
- The jitter is an estimate from the model, impulse sensitivity and .noise, not a transient noise
  simulation. It reads 6.87 ps at tt against 12 ps and the 9 ps stretch goal (model fitted to the
  schematic benches, CI run of 5f49845).
- The supply's own noise, a package and the chip's decoupling have not been simulated.

## Plots

![tuning curves](img/tuning_curves.png)

Tuning curves of the 64 bands at tt and -40, 27 and 125 °C, at V_mid and 0.1 V either side, from the
ring sweep of the blocks bench (CI run of 5f49845, 2026-12-23, extracted ring, drawn by
doc/plots.py).

![lock transient](img/lock_transient.png)

Lock transient of the whole transistor loop at tt, N = 16, from presets on the preset band, with the
1 ns reference step at about 0.9 µs (loop bench, CI run of 5f49845, extracted ring with the other
blocks as schematics, drawn by doc/plots.py).

![phase noise by source](img/phase_noise.png)

Output phase noise by source at 800 MHz and tt, from the jitter estimate of the blocks bench in the
CI run of 5f49845 (`python3 doc/plots_noise.py` on that run's spectra). It sums to 6.87 ps, the
estimate that the jitter rows read.

![ring layout](img/vco_layout.png)

The drawn ring with its band drivers at the left, 114.4 × 23.4 µm (`make layout-image`, d9ef918).

![routed logic](img/logic_layout.png)

The routed logic from the flow's final GDS (`make flow-image`, ddeaad2).
