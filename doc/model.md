# Phase-domain model

The model closes the Aitra loop in ngspice at the reference rate. Nothing in it toggles at the ring's frequency. The oscillator carries only the excess phase of the divided clock in reference cycles, and XSPICE makes the divided edge where the whole divided phase crosses a cycle. Every block is fitted per corner from its own bench, and the logic closes around the model through d_cosim (Icarus).

## Blocks

| block | file | law |
|---|---|---|
| oscillator | model/phase_ring.va | dφ/dt = f(band, vreg, T)/N − f_ref; φ held as a unit phasor |
| detector and pump | model/phase_pump.va | charge C_P·Kpd(T)·e, scaled by 1 ± m/2 on each side, plus the filter offset |
| sampling filter | model/sampling_filter.va | C_P, C_M and C_S with switches timed from the reference by XSPICE delays |
| regulator | model/supply_pole.va | one pole from vctrl to vreg |
| window comparators | model/window_trip.va | trips above and below V_mid(T), hysteresis, decided by an XSPICE flop |
| top | model/aitra_model.sp | reference, quadrature grid, phase generator and bridges |

The ring's period at V_mid is the code 0 period plus one step for every band bit that is set, because each band bit adds capacitance to every stage. The tuning about V_mid is ln f = ln f_mid + Kv·x + bend·x²/2 with x = vreg − V_mid(T), and Kv also takes one step a band bit. Each coefficient is fitted at −40, 27 and 125 °C and the model passes a quadratic through the three points, so a PWL on the temperature pin moves the ring, Kpd and V_mid during a run.

The excess phase φ is kept as a unit phasor (cos 2πφ, sin 2πφ) rather than a number. It stays bounded while the band search slips hundreds of cycles, and in lock it stays close to (1, 0), where the solver's tolerances cost no accuracy. Two ideal sines at the reference frequency carry the reference grid into the module, and the divided clock is sin 2π(φ + f_ref·t), whose rising zero crossing is the divided edge. While the divider is held (hold or pd), the ring term is switched off and the phasor is pulled onto a whole divided cycle, so the first edge after the release comes N ring cycles later, as in the divider.

The detector is not made of pulses. The pump drives a charge of C_P·Kpd·e into C_P through a 2 ns gate that begins 0.3 ns after each reference edge, with e = −φ·T_ref − shift. The excess phase keeps moving through the gate, so the pump takes it back to the reference edge along its own slip (the ring's rate against the reference), with the time since the edge read from the two sines. This keeps the loop free of the time-step jitter that an XSPICE edge would add to a pulse width, which would be comparable to the errors the model has to resolve. The gate is an analog pulse rather than an XSPICE gate, because the solver lands on a pulse's edges and so passes exactly the charge the gate allows, whereas a bridge's 10 ps edge inside a 50 ps step passed about 2% more. The filter's switches and the comparators' decisions run on XSPICE gates timed from the reference by the fitted phase edges. The switches are 100 Ω, so C_P resets fully in the slave phase.

## Top subcircuit

The top is `aitra_model` in model/aitra_model.sp. It needs the corner's parameter set (model/params_<corner>.sp) and the compiled modules of build/model/ (`make model`). Runs start with `uic` and set the phasor nodes, `X.real_part` = 1 and `X.imaginary_part` = 0, or the static phase.

| pin | kind | meaning |
|---|---|---|
| temp | analog in | die temperature, 1 V per °C |
| shift | analog in | delay of the reference edge, 1 V per ns |
| reference_run | analog in | 1 runs the reference, 0 stops it: no reference edge and no pump charge, with the grid running on |
| pd, preset, hold, gate_en | digital in | from the logic; gate_en does not move the loop |
| n4 to n0 | digital in | divide ratio |
| band5 to band0 | digital in | band code |
| ref | digital out | 50 MHz reference, rising at whole periods from 20 ns |
| div | digital out | divided clock |
| hi, lo | digital out | window flags, decided 17 ns after the reference edge, cleared by pd |
| vctrl, vreg | analog out | control line and ring supply |
| phase | analog out | excess phase of the divided clock, reference cycles |

The time error at the detector is e = −phase·T_ref − shift, positive when the divided edge is late.

## Fit

aitra/fit.py turns a corner's block measurements into the parameter set and writes model/params_<corner>.sp, whose first line says that it is generated. The same file also holds the parameters of the behavioural cells at the ring's rate, taken at the corner's temperature, so the behavioural loop bench runs from it.

| parameter | source |
|---|---|
| ring period, band steps, Kv, bend, V_mid at −40, 27, 125 °C | ring bench table (f at V_mid and V_mid ± 0.1 V for every code) |
| Kpd per temperature, up/down mismatch, filter offset | detector bench (the corner's own Kpd at every temperature where only that was measured) |
| filter phase edges | detector bench (master start and end, reset start and end) |
| C_M and C_S | the detector's measured filter memory 1 − β with C_P = 2.45 pF and k = 0.79 kept from the design |
| regulator pole | regulator bench, its −3 dB bandwidth read as a single pole |
| window trips and hysteresis | window bench |

The fit refuses a table with a missing temperature, a non-finite or non-positive frequency, unordered control voltages or unordered phase edges, and a ring whose additive period misses any band by more than 3%.

## Runs

aitra/model_runs.py runs the plain decks benches/model_step.sp (band forced, no logic) and benches/model_logic.sp (the logic through d_cosim); benches/model.py is their command line. The blocks bench calls these functions with the corner's own parameter file.

| function | returns |
|---|---|
| `loop_bandwidth(session, params_path)` | model_bw_min_mhz, model_bw_max_mhz, model_peaking_db, model_gain_min_per_us, model_gain_max_per_us, model_bandwidth_cpu_s |
| `cold_start(session, params_path)` | model_lock_us (worst N), model_lock_min_us, model_cold_start_cpu_s |
| `temperature_ramp(session, params_path)` | model_ramp_lock_faults, model_ramp_phase_ns, model_ramp_cpu_s |
| `run_model(session, params_path)` | all of the above |
| `step_response(session, band, ratio, step, cycles, temp, params_path)` | errors (s) at every reference edge from the first moved one, the settled error (s), cpu_s |

- Bandwidth and peaking come from a 0.5 ns reference step at each N from 12 to 16, with the band nearest N·50 MHz forced at the corner's temperature. The loop starts at its static point, and the first difference of the divided-edge step response gives the closed-loop transfer.
- Cold start runs from the enabling register write to the first rise of lock, band search included, for every N.
- The ramp starts cold at −40 °C, locks, and then takes the temperature to 125 °C and back in 100 µs with the tracker acting, for N = 12 and 16. Every reference cycle of the ramp with lock low or loss_of_lock high counts as a fault, and the phase figure is the largest |e| at a reference edge.

## Results

The figures below come from the blocks bench of the sign-off run `signoff run signoff/aitra.toml`,
made by `bash .ci/run` on a clean clone of 250a0a7 on 2026-12-21. Each corner's parameter set was
fitted there from that corner's own block benches and run at once, and the bench logs give every
figure. The parameter sets committed under `model/` come from earlier fits, and the logic bench runs
on them rather than on the sign-off run's own.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| Kpd at the corner's temperature (detector bench) | 16.58 mV/ns | 14.90 mV/ns | 16.61 mV/ns | |
| G = Kv·Kpd over N = 12 to 16 | 15.6 to 16.5·10⁶/s | 13.5 to 15.3·10⁶/s | 15.7 to 16.2·10⁶/s | |
| closed-loop bandwidth, lowest and highest over N | 4.06 and 4.27 MHz | 3.64 and 4.08 MHz | 4.06 and 4.15 MHz | 2 to 5 MHz |
| peaking, worst over N | 0.91 dB | 0.88 dB | 0.80 dB | 1.5 dB |
| cold start to lock, worst and best over N | 14.37 and 12.95 µs | 14.39 and 12.95 µs | 14.37 and 12.91 µs | 20 µs |
| ramp, cycles with lock low or loss_of_lock high | 0 | 0 | 0 | 0 |
| ramp, largest phase error | 1.30 ns | 1.31 ns | 1.31 ns | 2 ns |

Every corner locks at every N, and the ramp keeps lock with no loss_of_lock at N = 12 and 16.

| run | CPU seconds at tt | at ss | at ff |
|---|---|---|---|
| bandwidth, five step runs of 1.8 µs | 5.1 | 3.6 | 5.5 |
| cold start, five runs of 22 µs with the logic | 73.9 | 74.8 | 76.2 |
| ramp, two runs of 125 µs with the logic | 163.6 | 174.9 | 172.4 |

About a quarter of the logic runs' CPU time is system time spent passing events to Icarus.

The ngspice bandwidth agrees with the discrete-time relation of aitra/model.py for the same fitted
numbers. tests/test_model_runs.py holds the bandwidth within 10% on the committed tt set.
