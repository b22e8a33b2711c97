# Design failures

Each entry is a design failure met while building Aitra, with its cause and the fix taken.

## Charge pump and sampling filter

- Up and down currents differed by 15%. The mirror outputs sat at 0.34 V and 1.1 V while their
  diodes sat at 0.59 V and 0.68 V. Fixed with 3 µm mirror devices and cascodes on the down
  reference copy and on the sink.
- Up pulses lost about 0.18 ns, a dead zone. Weak inverters drove the wide up switches and ate part
  of each 0.2 ns pulse. Fixed with 4/2 µm switch drivers.
- Power-down drew 144 µA. The series PMOS of the clock NOR was gated by the inverted reference, so
  it fought the pull-down. Fixed by gating that PMOS with pd.
- Kpd came out 11% high with extra filter memory. The reset time constant was 1.1 ns and vp kept 10%
  of its step. Fixed with a 40 µm reset PMOS (about 0.6 ns) and a 0.3 ns non-overlap gap in place
  of 0.9 ns.
- vctrl sat 1.6 mV above vmid at zero phase error. Channel charge from the LVT up switches and an
  undersized reset dummy. Fixed with regular 0.15 µm PMOS up switches and a 21.5 µm reset dummy.
- The up switch dropped 84 mV at ss. It was 2 µm wide. Fixed at 8 µm.
- The charge-pump bias took 700 ns to settle behind a 100 kΩ filter. Fixed with 15 kΩ, using the
  mirror gates as the filter capacitor (about 400 ns).

## Reference buffer, detector, level shifter and divider

- The divider counted 10 in place of 13 at tt. A slow buffered clock edge let the second flop catch
  the first flop's new output. Fixed by placing the clock transistor next to the first-stage
  output and strengthening the clock buffer to 12/6 µm.
- Two feedback-flop nodes of the divider shared names with nodes in shift flops 2 and 3, which
  shorted them silently. Fixed by renaming them and checking every net of the four cells.
- The level shifter's duty cycle was 57% at vreg = 1.3 V. A narrow NMOS in the first vdd
  inverter and weak PMOS output stages. Fixed with equal widths in the supply-crossing inverter and
  3:1 output inverters (48.7 to 51.2% at every corner).
- A two-cycle hold left the twisted-ring counter in a wrong state (period 10). The counter needs
  8 clocks of hold to initialise. Hold is kept for at least 8 ring cycles with the ring running.
- Long runs gave repeated time stamps and the edge finder refused them. wrdata writes six digits
  by default. Every deck sets `numdgt=12`.
- The PFD dead zone read 10 ps. The time error was taken from the source settings and the time-step
  control was loose. The error is now measured at the PFD inputs, with `trtol=1`.

## Window comparators and output buffer

- The V_mid bias never started. NOR ports wired in the wrong order held the start-up device on.
  Fixed with an explicit skewed start-up gate.
- A switched-capacitor window step of 12 mV next to vmid could not settle on 2.3 pF, and switch
  charge was near 10% of the signal. Fixed with a 50 mV step against vss on NMOS switches, scaled
  by C_off/C_in = 1/4.
- A single auto-zeroed chain drifted several mV after release, about 2 mV of offset. Fixed with
  an identical dummy chain, the two compared in a latch.
- Two-stage chains sat at a rail from the same drift. Fixed with one stage per chain.
- The window step node ramped while the chain was released and read as signal. Every C_off now
  rests on vss during auto-zero, so the step is exact at the decision.
- An NMOS-input latch was dead at the 0.45 to 0.8 V chain level, and a standard PMOS pair was too
  weak. Fixed with an LVT PMOS pair and a longer strobe.
- Latch kickback disturbed the slow chain outputs. The strobe now ends before auto-zero, with
  50 kΩ in series at each latch input. Some dither near the trip point remains.
- vmid fell to 1.09 V at ss and -40 °C because its core ran out of headroom. Fixed with an LVT
  PMOS mirror.
- The output buffer's power-down clear took 40 to 57 ns and swallowed the bench's 40 ns pd pulses,
  so the pd test showed nothing. Shorter stages bring it to 9 to 17 ns.

## Ring oscillator and regulator

- A plain LVT ring at 1.4 V had Kv of 1.5 /V at ss and -40 °C. A series res_high_po in each stage
  now makes about a quarter of the stage delay a fixed RC, which holds Kv under 1.25 /V.
- MOS capacitors with their gates on the ring node kept too much capacitance when off, and the
  range was 1.8. The switch now sits on the ring side with the capacitor behind it.
- Transmission-gate band switches gave a range ratio that moved from 2.34 to 2.77 over corner and
  temperature, with steps near 3%. Fixed with an NMOS-only switch and a PMOS capacitor to vreg.
- A standard-Vt PMOS mirror in the regulator put the mirror node at 0.66 V, with the input pair
  in triode and a 34 mV offset. Fixed with LVT loads sized at the pass device's current density.
- Starting the ring bench from `.ic` on a ring node let vreg settle over about 15 ns, so
  frequencies read up to 4% high with ±0.5% scatter and one false band reversal. The bench now
  kicks the ring from its operating point with a 100 µA, 200 ps pulse and settles for 12 ns.
- The regulator's bandwidth was 26 MHz at ss with 0.6 pF of compensation. Fixed with 0.25 pF
  (55 MHz at ss, 0.3 dB peaking at ff).

## Behavioural blocks

- The divided edge came 1 ns late. XSPICE's d_dff adds a 1 ns default rise and fall delay to its
  clock delay. Every flop now sets its rise, fall, set and reset delays.
- ngspice reported a singular matrix at pass_gate. The integrating OTA had no DC path at its
  output. It now has a finite gain of 10⁴ referred to vdd/2.
- A 246 ps runt left the behavioural output buffer when bypass switched while the ring was high.
  Bypass is now taken with the gate on the ring's falling edge.
- With the transistor level shifter the static error read 0.21 ns in place of 0.44 ns. The
  behavioural oscillator integrated its control one time point at a time, so supply ripple biased
  its rate by 0.2%. The control is now averaged over 0.3 ns.
- Mixed runs stopped with "timestep too small" near 500 ns. A 2 ps step grid ended a few ulps short
  of a bridge breakpoint. The step is now 1.9873 ps, which divides none of the logic delays.
- A transistor PFD's operating point sank vp and started vctrl at 1.17 V. The filter is now
  preset until 2 ns before the first reference edge.

## Closing the loop

- While the filter was preset and the divider held, vctrl and vmid rose by 0.2 V. vmid came from
  a diode stack of a few kΩ, and with div held low the PFD's up output stays high, so the charge
  pump drove 25 µA into the preset nodes. Each vp reset also returns a charge proportional to the
  phase error into vmid. Fixed with a unity-gain buffer on vmid (five-transistor OTA, about 190 µA,
  under 1 kΩ, 3.6 pF), which the filter and the comparators share.
- The closed loop settled 2.56 ns off in a band that the sweep put 0.3% below target. An 8 fF wire
  estimate on the ring tap sat on one stage only, so the loop's ring ran about 2.5% slower than
  the sweep's. The estimate moved into the vco with equal copies on the other two stages; the next
  run settled at -0.29 ns.
- The loop gain at tt measured 6.8 to 8.7·10⁶/s against a target of 10 to 13·10⁶/s. The comparators'
  sampling kick on vctrl and the vmid buffer's output resistance each take about 10% of Kpd.
  Cref was scaled by 1.35, for Icp of 32 µA and Kpd of 11.8 mV/ns at tt.
- At ss (1.71 V, 125 °C) the fastest band reached only 756 MHz at V_mid after the equal wire
  estimates, so the loop locked 7.5 ns off with a -31.8 dBc spur. The ring's band range of about
  2.0 is short of the 2.2 that the plan asks for. Not fixed yet; the rows stand in the pending list.
- The loop run at ff took over 30 minutes with two other loops beside it and was stopped by the
  run's time limit. The settling and measurement windows were cut to 0.5 and 0.6 µs, which the
  tt run shows to be enough (settled within 0.3 µs).

- After the charge-pump current rose by 1.35 the window widened to about 16 mV, and under
  mismatch the comparators' trip error grew from 0.75 to 1.55 mV (five samples, earlier) to 0.75
  to 2.95 mV (20 samples in the sign-off run), with three samples tripping outside the bench's
  sweep. The cause is not isolated. Not fixed; the row stands in the pending list.

- With the shorter windows the ff loop still ran past its 3300 s simulation limit in the sign-off
  run (over 53 CPU minutes, against 35 to 38 at tt and ss). Not fixed; the ff loop is listed as
  pending until the two-run form of the specification replaces it at that corner.


## Model

- The phase-domain oscillator ran 9% fast at N = 12 and 6.7% fast at N = 16, because it divided by N - 1. OpenVAF (as installed here) compiles `2 * (0.5 + 0.5 * tanh(x))` as `tanh(x)`: a bit taken as `0.5 + 0.5 * tanh(...)` came out as -1 when multiplied by 2. Other factors (8, 0.41) were right. A four-line module with one such variable shows it at the operating point. The oscillator now takes its band and ratio bits as a logistic, `1 / (1 + exp((0.5 - V) / width))`, which compiles correctly, and the run checks the settled error against the error that the fitted law predicts.
- The model's loop gain came out 5% above Kv·Kpd, so its bandwidth read 5 to 6% wide of the discrete-time relation. Two causes: the pump gate came from an XSPICE gate through a bridge, whose 10 ps edges fell inside 50 ps solver steps, so trap integration passed about 2% more charge than the gate allowed; and with 300 Ω switches C_P kept 2.7% of its charge through the reset phase. The pump gate is now an analog pulse whose edges are breakpoints, the switches are 100 Ω, and the pump takes the excess phase back to the reference edge along its slip. The ngspice bandwidth now lies within 0.7% of the discrete-time relation at N = 12 and 16 at tt.


## Jitter estimate

- The first kick train gave every kick the same -26 ps shift and moved the ring's period by 1.3%.
  An ngspice PULSE of zero width holds its top level for the rest of the run, so the kick current
  never ended. Fixed with a 1 ps width and the kick charge taken as I·(edge + width).
- Kicks of +2 fC and -2 fC gave the same rms sensitivity within 1%, but a mean (the part that
  carries flicker) 25% apart. The shift has a term in the square of the charge. Fixed by averaging
  two kick trains of opposite sign.
- The regulator's share is 6.0 ps at tt against the 3.5 ps planned. The OTA input pair (xi1, xi2,
  4 µm by 0.5 µm) puts 124 nV/√Hz of flicker on vreg at 100 kHz, and a type-I loop suppresses a
  ring's flicker only by f/G. Open: a larger input pair in spice/regulator.sp.
- The filter's share is 4.1 ps at tt against the 3.5 ps planned for filter and pump together. The
  slave switch leaves k·kT/C_S on the control line every cycle, 84% of the filter's noise with
  C_S at 0.25 pF. Open: a larger C_S with C_M scaled to keep k, or a higher Kpd.

## Logic

- The watchdog fired during the band search with the reference running. It sampled a reference
  toggle on the divided clock, and a divided clock slower than the reference saw two toggles between
  its edges and no change. Fixed with a 3-bit Johnson count of reference edges, which tells a
  running reference from a stopped one down to 8.4 MHz, and a watchdog that arms at the first edge.
- A calibration that could not succeed ended with the band stepped up from code 0 and no_band_fits
  clear. The loop slipped cycles, so hi and lo came in turn and the tracker read a fast ring. Fixed
  by letting the tracker act only after a gate whose count is 64 ± 1, and by setting no_band_fits
  from a short count at code 0 or a long count at code 63.

## Jitter estimate, V_mid

- The generated V_mid adds 14.1 ps at tt, which takes the estimate to 16.0 ps against the 12 ps
  row. vp is reset to vmid every cycle, so vmid noise reads as a detector error of v/Kpd and passes
  the loop's low pass in full. The bias core and ring replica in spice/wincomp.sp put 261 nV/√Hz
  on vmid at 100 kHz and 133 nV/√Hz at 1 MHz through a 1 pF filter. The V_mid buffer alone gives
  1.5 ps. Open: a low-pass of a few kHz on vmid_ref ahead of the buffer, since V_mid only needs to
  follow process and temperature.

## Divider in power-down

- The modes bench read 53.8 µA in power-down at ff and -40 °C, against 6.4 µA at tt. A copy of the top with one supply for each block, started from a supply ramp, put 39.7 µA in the divider and 6.2 µA in the reference buffer, whose ref_on runs on by design. The ring stops when vreg collapses (0.29 V at ff and -40 °C), the level shifter then holds div_in high, and the divider's clock parks high. With the clock stopped, the y nodes of the TSPC flops float. At -40 °C nothing pulls them back, so they sit between the rails (0.34 to 1.5 V at ff) and every p stage conducts. The divider alone with hold high drew 52.2 µA from a DC start and 27.4 µA from a ramp.
- Fixed with hold clamps: while hold is high, each y node is pinned to the state that the count fills with anyway (an NMOS onto the clocked foot in odd stages, a PMOS to vdd in even ones). The divider then draws 0.9 nA from a DC start and 1.6 nA in the whole top. The clamps are off while the divider counts. They rely on hold being high whenever pd is, which the modes bench does and the logic must keep.

## Charge pump and filter, second loop

- Kpd read 11.3 to 13.3 mV/ns over the three corners at -40, 27 and 125 °C, under the 14 mV/ns floor, with Icp 28 to 33 µA. Cref (22 µm) had been sized for the first loop's 32 µA. Fixed with a 27.4 µm Cref, the hold and diode capacitors scaled with it, and mirror units of 24 (diode and up source) and 6 (down reference and window copy), so the current density and the up source's headroom stay where they were. Kpd is now 15.0 to 18.9 mV/ns.
- The detector bench read the down current 4.2% above the up current at tt and Kpd about 4% low. It measured 240 ns after the supply ramp, while the mirror gate was still settling behind its filter (about 50 ns a step), and it measured up before down. A one-unit trim of the up source, set on that reading, overshot to +4.8% once the bench waited 480 ns. The trim is gone, the bench settles 24 cycles, the filter resistor is shortened to keep its time constant with the larger mirror gates, and the down and window cascodes are narrowed to 4 µm so their drains sit within 0.1 V of the up source's. The mismatch is now -0.8 to +1.7%.
- vmid moved 27.6 mV at tt during preset with the divider held (32.5 mV with the bench's 1 kΩ stand-in for the buffer). Up stays high while the divider is held, and the pump current flowed through the preset reset switch into the V_mid buffer. Fixed by gating up and dn with preset inside the charge pump (a new preset port), so the current steers into vreg. The move is now under 0.001 mV at every corner.
- The filter offset read -0.59 mV at tt after the current rise and the gating. Fixed by trimming the reset dummy from 21.5 to 20.25 µm, which leaves +0.33 mV at ss and -0.34 mV at ff.

## Ring oscillator, band plan centred again

Measured by the ring bench on the schematic with wire estimates, at V_mid from the window comparator.

- The first cut ran code 0 at 755 MHz at V_mid at ss and 125 °C, against the 824 MHz that the band plan needs, with a band range of 1.87 to 2.13. Most of each stage delay sat in the fixed RC. Fixed by shortening the delay resistor from 1.25/2.95 to 1.25/1.7 (860 MHz), which raised Kv at ss to 1.11 /V.
- Wider ring inverters (1.3 times) left code 0 at ss and 125 °C at 758 MHz and cut the range to 1.84, because the fixed resistor then drives a larger gate in the next stage. The resistor was shortened instead.
- A longer unit capacitor (0.42/1.0 in place of 0.42/0.7) cut the range at ss and 125 °C from 1.98 to 1.84 and made code 63 faster. The inversion charge of a long MOS capacitor can't follow the ring's edges through its channel. Fixed with wide, short capacitors (0.5 µm long).
- With regular-Vt capacitors the range at ss fell from 2.29 at 125 °C to 2.16 at -40 °C, at the 2.15 floor, and a larger capacitor would have broken the 2.0% step in use at 125 °C. LVT capacitors (0.66/0.5) keep the range at ss between 2.18 and 2.25 over temperature. At ff they give 2.6, more than the plan needs, and the step in use at tt and ff near 125 °C then sits close to 2.0%.
- At ss and -40 °C the pass device (m = 8) dropped out, with vreg 52 mV short of V_mid + 0.1 V. Raised to m = 12, which regulates at 125 °C with 0.2 V across it. At -40 °C, where V_mid + 0.1 V leaves only 0.11 V, vreg still stops about 30 mV short.
- A band switch from code 31 to 32 moves the following edges 0.16 to 0.20 ns early at tt, against the 0.15 ns allowed. The 32 capacitors that connect sit at 0 V and pull down whichever stage output is high at that instant, so no phase of the ring avoids it. Open: slower band-line edges inside the vco, or off capacitors held near their running level.

## Window comparators, second cut

- The first trip bench swept ±3 mV around the nominal window, and in three of twenty mismatch
  samples a trip point fell outside the sweep, so those samples gave no figure. The bench now
  tracks each trip point with steps that start at 2 mV and shrink by 0.8 a cycle, then steps
  ±0.8 mV through the tracked point in 0.1 mV steps. A comparator that never switches there
  fails the run.
- The hi comparator missed its trip point by up to 5.1 mV under mismatch (seeds 3 and 4 at tt,
  5.14 and 5.08 mV), the lo comparator by up to 2.8 mV. Rerunning seed 3 with the kit's mismatch
  on one group at a time gave 4.35 mV (hi) and 0.29 mV (lo) for the auto-zeroed chains alone,
  1.19 and 1.43 mV for the latches and output gates, and 1.32 and 1.19 mV for the bias, window
  mirror and switches, against 0.63 and 0.60 mV with no mismatch at all. The hi comparator put
  the window step on its dummy chain and the signal on the other, so at the trip both chains
  left their auto-zero level by about 20 mV at the input and their outputs by about 0.4 V, and
  the two chains' gains differ under mismatch. The lo comparator cancels the signal with the
  step on the same chain and did not see this. Fixed by letting the hi chain take vctrl in the
  auto-zero and vmid in the compare phase, with the step on its own C_off, so both chains null
  at the trip. Seed 3's hi error fell from 5.14 to 1.30 mV with the first mirror.
- The window mirror's NMOS copy sat in triode with pb at 0.36 V and delivered 1.5% less than a
  quarter of iwin, and its ratio spread was near 1%. A first fix with L = 16 units put pb at
  0.24 V and read the window 14% small. The quarter is now taken from four 8/8 PMOS units into
  one, with the NMOS copy at full current, which puts pb at 0.47 V (0.48 V at ss) and the ratio
  within 0.4% of a quarter at tt, ss and ff.
- With C_w raised to 17.8 µm for 1.30 ns, the window read 5.1% wide with no mismatch. The chains
  integrate over the compare phase rather than settle, so the trip follows the mean of the C_off
  plate over that phase, not w2 at the decision. C_w was emptied for the whole auto-zero and
  rejoined w2 at the start of the compare phase, which put a step and a slow recovery on w2
  while the chains were comparing. Tries with no mismatch at tt: C_w emptied only during the
  strobe and rejoined at the auto-zero, 7.3% small with the 1 pF hold, 4.6% small with 4 pF and
  3.0% small with 8 pF; the first scheme with a 4 pF hold and a wide sharing switch, 7.1% wide.
  The second scheme was kept with an 8 pF hold (-3.0%, 0.67 mV). The remainder does not fall
  with the hold as the ramp alone would, and is not understood.
- After these fixes, 20 mismatch samples at tt gave trip errors of 0.57 to 3.88 mV (11 within
  1.5 mV), with the windows 0.6 to 0.7 mV narrow on average and a spread of 1.2 mV (hi) and
  0.9 mV (lo) a comparator. Seed 16 is the worst (hi 3.88 mV). With mismatch on the chains
  alone its hi trip moved 2.05 mV from the mismatch-free run, with the latches and output gates
  alone 0.57 mV. The chains still set the error although both null at the trip: the signal
  steps on C_in at the start of the compare phase while the window step on C_off follows w2,
  so the signal chain leaves its auto-zero level during the phase and only balances on average,
  and the chains integrate what they see. Not fixed. A window step held flat through the compare
  phase (two C_w taking turns) or chains that settle within it would remove this.

## Transistor loop, second run

- The whole transistor loop from a supply ramp costs about 0.9 CPU s per simulated ns at tt, with every block as transistors at 25 ps steps. Settling, the 20-cycle window, the 1 ns step and both trip ramps (3.3 µs) took 38.9 CPU minutes for the deck and 42.5 for the bench at tt, against the 30-minute limit. The loop bench therefore uses the two-run form at every corner, and the whole loop is kept as a run by hand (AITRA_LOOP=whole).
- The first settling run, at 400 ps steps with ngspice's default trtol, moved single reference edges by up to 0.4 ns, so lock failed on a 490 ps drift. A deck of refbuf and pfd alone showed 747 ps of period spread at trtol 7 and 5.8 ps at trtol 1, and the settling deck now runs at trtol 1.
- The trip ramps read the lo trip at -0.95 ns at tt while the hi trip read +1.41 ns. The flag was watched from the jump of the frequency offset, and the loop's overshoot after the 3 ns swing between the two ramps crossed the trip before the ramp began. The flags are now watched from the start of each slow ramp.
- At ss and ff the settling run missed lock on its drift (31 ps and 67 ps against 20 ps) with 15 cycles between the preset release and the lock window, because the 1 ns start error was still decaying. The settling time is now 25 cycles, and the sign-off run of 832f5c7 locked with it at every corner.
- The loop bench took 38.4 CPU minutes at ss and 46.9 at ff, over the 30-minute target. The settling run (12 and 17 minutes) and the transistor run (12 and 14 minutes) are most of it, and the fit that the model comparison needs adds about 10 minutes of detector, regulator and window runs. Open.

## Regulator, larger pass device

- Twice the tail current, a 20 µm by 1 µm input pair and a 9 µm square compensation capacitor gave 113 MHz at ss and V_mid + 0.1 V
  into a resistor load, but the same load left -9° of phase margin at ff and -40 °C and 12° at tt. The pass
  device's gain there is about twelve times its gain at ss near dropout. The tail was kept, and a
  res_high_po in series with the capacitor now adds a zero below the vreg pole.
- Loads of 2 µm by 0.8 µm, taken against their flicker, cost another 4° of phase margin at ff into a
  resistor load through the mirror pole. The loads were kept at 1.25 µm by 0.5 µm.
- An input pair of 4 µm by 2 µm (two in parallel) lowered the loop gain at ss and V_mid + 0.1 V, and one
  of 8 µm by 1.5 µm (three in parallel) gave a 41% overshoot at ff and -40 °C with an 8 µm square capacitor. The pair is now 8 µm by
  1 µm, two in parallel, and the regulator's jitter share fell from 7.3 ps to 3.8 ps at tt.
- Open: at ss and V_mid + 0.1 V the bandwidth is 28 MHz. The pass device sits in triode with 0.2 V across
  it, so its gain is about 0.4 and vreg follows only 89% of a step. An 8 µm square compensation capacitor
  reached 40 MHz there, but gave a 19% overshoot at ff and -40 °C and a bandwidth above the bench's highest
  tone (640 MHz) at ff. A wider pass device would restore the gain near dropout.
- In power-down at ss and 125 °C, vreg floated at 0.37 to 0.40 V on the pass device's leakage and the ring
  kept running near 8 MHz. An NMOS gated by pd now holds vreg at 4 mV there and the ring stops.

## Output buffer at the cold slow crossing

- At ss devices, 1.71 V and -40 °C (a crossing outside the sign-off corners), the output buffer bench read 1746 runts with a 1.3 GHz ring. The output is high for 61% of each period, so every low pulse is under the 40% share. The restorer's trip point moves away from half of vreg there. Open: resize the restorer (XRN and XRP in spice/outbuf.sp) for a centred trip over temperature, then rerun the crossing.

## Window trip bench, run time

- Starting the 8 pF hold on w2 from an .ic at its settled level did not hold: C_w still shares
  with w2 every cycle while pd is high and the mirror is off, so w2 fell by about 15% before the
  search and the hi comparator never switched on its staircase (seed 1 at tt). The bench now
  holds w2 through a switch until 9.5 ns into cycle 8 instead.
- Releasing that hold at a rising reference edge left w2 about 0.6 mV short through the
  staircases, because the C_off units join w2 at that edge. The release moved to late in the
  compare phase, with 25 settle cycles, and the bench fails a run whose w2 moves 0.4 mV or more
  between the first and the last staircase.
- A maximum step of period/50 instead of 200 ps moved both trip points by 0.2 to 0.3 mV at seed 1
  and saved almost no time, so the 200 ps step stays.
- The trip deck ran its whole transient twice. With .meas lines in the netlist, ngspice in batch
  mode runs the analysis again after a control section that does not quit, and only the first
  run's data was read. The deck now quits, which halved its cost and left seed 1, ss and ff
  bit-identical. The window bias deck had the same fault and quits too.
- The settle itself is now 12 cycles. w2 is reset once a cycle while C_w is off it, to a level that
  a servo moves from cycle 13 to where the reset's charge would be zero, and is let go at cycle 20.
  A plain .ic still lost about 40% before the window current came up. Against the same deck with a
  150-cycle settle the trip error agreed within 0.003 mV at tt and 0.002 mV at ss and ff (hand
  runs, 2026-12-21), and the bench fails a run whose w2 moves 0.1 mV or more in trip terms over the
  staircases. With shorter trackers and 10-step staircases the search is 68 cycles, 31.5 CPU s for
  seed 1 at tt against 144 s before.

## V_mid filter

- A first filter of 1.8 MΩ and 6 pF with its bypass opening 0.6 µs after pd fell left vmid
  75 mV low at tt, 27 °C. The replica's 12 µA charges the filter capacitor at about 2 V/µs, so
  the bypass opened before the capacitor had caught up, and the rest settled through the resistor
  with a 10 µs time constant. Fixed with 3 pF behind 3.5 MΩ and a bypass that opens 0.85 µs
  after pd falls (1.3 µs at ss, 125 °C). vmid then starts within 0.72 µs at both.

## Regulator, withdrawn change

- The larger input pair with a zero resistor in series with the compensation capacitor cut the
  regulator's noise share from 7.3 to 3.9 ps at tt, but the ring sweep then failed its own settling
  check at tt and ss (the period still moved 0.2 to 0.4% after the preset release). The
  capacitor's inner plate starts from the supply ramp far from its operating level and kicks the
  pass gate at the release. Presetting that node from the unloaded operating point made ss worse.
  The change was withdrawn for this revision, so the first-cut regulator stands, and its noise
  stays in the jitter estimate.
- Withdrawing the change also took out the NMOS that held vreg at vss in power-down, although the
  note on the larger pass device above still described it. An operating point of the whole top at
  ss, 1.71 V and 125 °C with pd high then gave vreg 0.44 V and ring nodes 0.34 V on 0.83 µA of
  pass-device leakage (a hand run with one supply for each block). The modes bench did not see it,
  because it read the supply current 100 to 200 ns after a supply ramp, long before the leakage
  lifts vreg.
- The pull-down is back, now 4 µm wide. At the first cut's minimum width it left 84 mV on vreg at ff
  and 125 °C, where the pass device leaks 35 µA. The modes bench now starts from the power-down
  operating point and reads vreg and the supply current over a whole reference cycle against the
  cycle before, and takes vreg and the leakage at 125 °C from a second operating point. In
  `signoff sim signoff/aitra.toml modes` at tt, ss and ff on this revision, vreg read 0.014, 0.30 and
  0.001 mV in power-down and 1.76, 0.30 and 7.70 mV at 125 °C, and the power-down current 6.33, 7.49
  and 6.51 µA against 6.86, 8.39 and 6.81 µA from the old reading.

## Modes bench, power-down operating point

- The first operating point of the whole top read 46 to 80 µA in power-down at the three corners.
  The DC solution had put the hold latches of both window comparators, and at tt the output
  buffer's reference flop, at their metastable point, about 13 µA each. A .nodeset did not hold,
  because ngspice's gmin stepping drops it. The deck now holds those latch states with .ic, which
  the transient lets go after the operating point. In silicon the latches resolve at once, so this
  is no conducting path.

## Output buffer after power-up

- Started from the power-down operating point, `signoff sim signoff/aitra.toml modes --corner ss`
  read 2 bypass errors. The output gave an extra edge at 194 ns and lost the reference edge at
  202 ns, as the ring started after pd fell at 157 ns. The clear of the ring path's flops reset
  only their slaves, and the operating point had left a one in the master of the second flop. When
  the clear let go, that one reached ring_on, closed the reference path and opened the ring path
  for a cycle. The masters can power up in either state, so the first start after reset could do
  the same. The clear now empties the masters too, and the modes deck starts both masters at one.
  With the old flop that deck read 1 bypass error at tt (a shortened hand run to 240 ns), and with
  the new one none. The output buffer bench at tt still reads no runts or gated edges, and with its
  planted retiming fault it still reads 100 runts.

## Logic bench

- The calibration that can't succeed locked after the ring was centred for ss. The case slowed
  every ring period by 1.3, which left code 0 near 850 MHz at tt, still above 800 MHz. It now
  slows the ring by 1.6 (code 0 near 690 MHz).

## Loop bench, run time

- The loop bench took 58 to 63 wall minutes a corner in the sign-off run of 085f7d9, led by the settling run (23 to 29 CPU minutes for 168 reference cycles) with the transistor run after it and the model's block runs after both. The trip ramps now run in their own deck from the same start, beside the settling and transistor runs, and the model's block runs go beside the loop runs. The transistor run settles 8 cycles and windows 10 in place of 10 and 12.
- `signoff sim signoff/aitra.toml loop --corner ff` then took 43 wall minutes and 71.9 CPU minutes with four other designs simulating on the same 8 cores (settling run 12.7, trip run 20.0 and transistor run 21.0 CPU minutes). The trip run's extra start costs about 3 CPU minutes a corner. Every loop row held at ff in that run.

## V_mid bias noise

Measured at tt by the jitter bench with G = 16.3e6/s, Kpd 17.1 mV/ns, band 16 and vreg at V_mid (1.419 V). The estimate was 17.47 ps with V_mid at 15.37 ps. Device shares from .noise of the generated V_mid put 14.6 ps on the constant-gm core (xbn1 10.6, xbn2 6.1, xbp2 5.7, the 10 kΩ resistor 5.1, xbp1 3.7 ps), 3.5 ps on the replica and its mirror, and 1.8 ps on the buffer. The core's positive feedback raises each device's current noise by two to three, and XBP3 copies it into the replica.

- An RC of about 800 kΩ (res_high_po, 862 µm) and 1 pF on XBP3's gate, bypassed by a transmission gate until a timer (an na-driven sink on 0.25 pF) ran out, gave a V_mid share of 6.5 ps from .noise. With the capacitor to vdd the core could not pull np down through the bypass, and vmid was still at 0.2 V 400 ns after the ramp at tt. With it to vss the timer ran out at 128 ns with npf 12.6 mV from np, and the rest settled through the 0.8 µs RC, so vmid sat 17.5 mV high at 250 ns. Not kept.
- The core is now eight equal copies in parallel (resistor m = 8, XBN2 m = 32), which leaves every DC level and the replica current as they were. V_mid's share fell to 6.88 ps and the estimate to 10.79 ps (regulator 6.60, filter 4.72, ring 1.66, pump 0.69, reference 0.08 ps). Four copies with a doubled replica gave 8.7 ps from .noise, six copies 7.6 ps. The eight copies draw 155 µA more at tt and 27 °C (505 µA in the whole wincomp).
- Eight copies with the first kick device settled at ss and -40 °C in 240 ns after the ramp (vmid within 1 mV, averaged over a reference cycle), against 220 ns before. Four kick devices gave 220 ns. The rest is XBP3's 20 µA slewing vmid_ref and its 1 pF for about 120 ns. An LVT follower from vdd onto vmid_ref (gate pdb) brought it to 140 ns but leaked into vmid_ref at ff, +1.1 mV at 27 °C and +5.1 mV at 125 °C. A standard-Vt follower settles in 160 ns at ss and -40 °C and lifts vmid by 0.5 mV at ff and 125 °C (18 nA), and it was kept.
- After the change, vmid settles within 1 mV in 100 to 160 ns at tt, ss and ff at -40, 27 and 125 °C, and stays within 0.1 mV of its earlier values except at ff and 125 °C (1.3817 V against 1.3812 V).

## V_mid buffer output resistance

- The buffer's output resistance, from an AC current into vmid with the reference held low, was 1.08 kΩ at ss and -40 °C and 1.01 kΩ at ss and 27 °C, over the 1 kΩ that keeps the loop-gain loss near 11%. The buffer is now 1.25 times wider throughout (tail m = 20, pair and loads 25 µm), so every current density and the buffer's offset stay put. It reads 0.86 kΩ at ss and -40 °C, 0.68 kΩ at tt and 27 °C and 0.56 kΩ at ff, with under 1% of peaking up to 3 GHz. vmid moved by 0.1 mV or less at tt, ss and ff at -40, 27 and 125 °C, still settles within 1 mV in 100 to 160 ns, and the V_mid share of the jitter estimate stays at 6.88 ps. The wincomp cell draws 549 µA at tt and 27 °C (349 µA before the eight-copy core), and 12.6 nA in power-down.

## Output buffer restorer and detector dead zone at ss_cold

- The output buffer gave 1746 runts with a 1.3 GHz ring at ss devices, 1.71 V and -40 °C, with the
  output high 61% of each period. A short transient of the buffer alone (the bench's 1.3 GHz ring
  through 500 Ω, gate open, a scratch deck not kept) showed the same skew at every corner: 54 to 63%
  high over tt, ss, ff, the four crossings, sf, fs and tt at 1.71 V, -40 °C and 1.89 V, 125 °C, with
  vreg at 1.3 and 1.5 V. The first inverter ran from vdd with its input swinging only to vreg, so its
  trip point sat far below half of vreg.
- One vreg inverter on the ring's LVT devices (0.84/0.3 and 1.68/0.35) ahead of a vdd inverter gave
  46.6 to 54.3% at tt, ss, ff, ss_cold and ff_hot. The vdd stage saw slow edges, so its fixed trip
  point still moved the duty cycle by 3% between vreg of 1.3 and 1.5 V.
- A second vreg inverter (2/0.15 and 4/0.35) ahead of the supply crossing sharpened its input. With
  a 1.68/0.3 and 4/0.35 first stage it gave 45.4 to 53.3% over the eleven points and both vreg
  values. A 0.84/0.3 and 2/0.35 first stage widened the spread to 43.2 to 51.9% at six of them, and
  1.2/0.3 with 2.86/0.35 gave 45.6 to 53.7% over all eleven. That stage passed the output buffer
  bench at tt, ss, ff and ss_cold, but with its pair copied into the vco's dummy loads (a scratch
  copy, crossing script's ring check) code 0 at V_mid fell from 860 to 825 MHz at ss, against the
  plan's 824 MHz, and from 909 to 868 MHz at ff_hot.
- Both vreg stages were then halved (0.6/0.3 and 1.43/0.35, then 1/0.15 and 2/0.35) and the supply
  crossing's NMOS widened from 2.4 to 3.6 µm to recentre. That gives 44.6 to 53.8% over the eleven
  points and both vreg values, and with the same dummy copy code 0 stays at 860 MHz at ss, 1101 MHz
  at tt and 907 MHz at ff_hot. The output buffer bench reads no runts, no gated edges and no bypass
  errors at tt, ss, ff and ss_cold, and the output is high 46 to 50% of the 1.3 GHz period in those
  runs. The ring's dummy copies of this input in the vco still model the old pair.
- The edges bench's dead zone read 6.5 ps at ss_cold on a line of gain 1.00 with a -3.7 ps offset.
  The measure took the largest error whose net width fell under half of it, so an offset counted,
  and a 50 ps step ceiling scattered edge times by up to 8 ps. The measure is now the width of the
  flat part around the fitted line's zero, and the deck's step is held to 10 ps, which took the
  scatter under 0.4 ps and raised the detector run at ss_cold from 34 to 58 CPU s. The bench reads
  no dead zone at tt, ss, ff and ss_cold.

## Ring oscillator, band-switch hit

Measured by the ring bench's band switch (code 31 to 32, eight phases, schematic with wire estimates). None of the changes below went into the vco, so the hit stays at 0.203 ns at tt, 0.252 at ss and 0.166 at ff.

- The off capacitors do not sit at 0 V in this bench. Their floating gates follow vreg up during the supply ramp, and the 32 cells of bit 5 start near 0.9 V. At the switch they dump charge into whichever stage output is low and pull the high ones down a little. In silicon their level is set by leakage and by the band they left, so the figure depends on how the bench starts.
- Holding every off capacitor at a fixed level through one more device in the cell, with the band switches as before, made the hit worse at tt: 0.27 ns at vreg, 0.32 ns at the switch's own top level (about 1.2 V), and about 0.5 ns at 0 V. A capacitor that joins a node at another voltage moves that node's edge at any level.
- Slower band lines inside the vco (res_high_po in every bit line, each padded with MIM to the same RC) gave 0.29 ns with an RC of about 0.5 ns and 0.54 ns with about 1.2 ns, at tt. Rising and falling bits pass through other codes on the way, and the new load arrives later than the switch.
- Loading a new code into each stage only while that stage's output is low, through a latch per bit and stage, with the off capacitors held at 0 V, moved the edges by 0.02 ns at seven of eight phases at tt, 0.06 to 0.08 ns at ss and under 0.01 ns at ff. A band edge that arrived as a stage's window closed made that stage take some bits of the new code and some of the old for one cycle: 0.21 ns at tt, 0.086 ns at ff.
- A detector that keeps every window shut from an edge on any band line until a delayed copy has settled, with the latches sampling that copy, gave 0.058 to 0.079 ns at all eight phases at tt and 0.021 to 0.029 ns at ff. At ss one phase gave 0.386 ns, because a window that reached only 1.2 V wrote one bit and not the other, and two phases ran out of edges before the 60 ns stop. Buffering the window then left it too short to write at the fast codes, so the latches stayed at code 0 from the start.
- The latches also break the DC operating point in the ring bench's regulator-bias deck (gmin and source stepping fail). Node sets on the latch nodes make it converge in seconds. The jitter bench's regulator noise deck runs op on the vco too.
- The latch logic added about 3 fF to every ring node and a gate overlap to every cell, so code 31 at tt ran at 1.607 ns instead of 1.552 ns. The band plan was not swept again with it.
- At ss one of the eight switched runs of the committed vco ends on "timestep too small" exactly at the stop time (60, 60.005 and 61 ns tried), so the bench fails there although the waveform is complete. Open.

## Window comparators, third cut

- The cause of the trip error under mismatch was the chains' auto-zero levels, not their gain.
  At seed 16 (tt, before this cut) the signal chain sat 36 mV above its dummy at the end of the
  auto-zero, and the latch compared the two chain outputs directly. The chains give about
  18 mV at their outputs per mV of vctrl at the decision, so that difference alone moved the
  hi trip by about 2 mV. Each chain output now drives the latch through a coupling capacitor
  whose far side is reset during the auto-zero, so the latch sees only each chain's move from
  its own auto-zero level.
- C_w now leaves the hold just before the compare phase and shares its charge with the two
  C_off, so the window step is flat through the compare phase. In steady state C_w carries
  iwin/4 times T_ref whatever w2 does, so the hold was cut from 8 pF to 1 pF and settles in
  about 23 cycles after pd.
- The first reset went to the dummy's own output. Both reset switches then released their
  charge onto the dummy just before it was released, about 4 mV at its input, and the window
  read 27 mV at tt without mismatch against 22.2 mV. Resetting to a shorted copy of the gain
  stage (vaz, with 0.2 pF) gave 22.1 mV.
- With the flat step, the static balance without mismatch fell at 21.0 mV, since the switch
  charge of the emptying switch and of the C_off switches leaves 84.4 mV on C_off against
  88.8 mV. The C_in step arrives about 0.4 ns after the C_off step and brings the trip back
  to 22.1 mV. A 40 kΩ C_off resistor in place of 14 kΩ, to match the two steps, gave 21.3 mV,
  so 14 kΩ stays.
- Seeds 1, 16 and 2 then gave 0.99, 1.19 and 1.13 mV, with trip bands (dither) of 0.7 to
  0.8 mV. With the coupling capacitor on its output the auto-zero slowed to a time constant
  near 3 ns, and the two chains' inputs still differed by 0.25 mV at the release, a memory of
  the last decision. Twice the gain-stage width gave 0.86 and 1.24 mV (seeds 16 and 2) with 0.2 to
  0.4 mV bands, and 22.00 and -22.05 mV without mismatch (a 0.6 mV band).
- Seed 2 with the kit's mismatch on one group at a time: 22.40 mV (hi) for the chains alone,
  21.49 mV for the latch, coupling capacitors and reset switches, and 21.30 mV for all but the
  chains, against 22.00 mV without mismatch. The latch offset over the chain gain set the
  rest. A latch with an 8/0.5 input pair, 2/0.3 cross-coupled devices and an 8 µm tail, with
  8 µm coupling capacitors to hold the division, gave 22.11 and -22.22 mV without mismatch
  (0.09 mV error, no dither), 0.61 mV at seed 2 and 0.69 mV at seed 16.
- Note that every added device reshuffles the kit's mismatch draws, so seed N before and after
  this cut are different samples.
- Seeds 1 to 15 then gave 0.17 to 1.73 mV at tt, 13 of 15 within 1.5 mV (seed 7 1.56 mV, seed 9
  1.73 mV). Seed 7 was wide on both comparators (23.66 and -23.60 mV). With the kit's mismatch
  on one group at a time it read +0.56 and +0.70 mV (hi, lo) for the chains, +0.50 and +0.12 mV
  for the latch and coupling, and +0.84 and +0.85 mV for the shared parts (phase gates, window
  mirror, C_w switches and vaz), which split into +0.21 and +0.25 mV for the plain devices,
  +0.43 and +0.25 mV for the gates and +0.19 and +0.32 mV for all transmission gates. No single
  group set it.
- A 1 µm emptying switch for C_w, to cut its charge, left C_w partly full at the end of the
  strobe and read the window 19% wide without mismatch (26.5 mV). The 4 µm switch stays.
  With the 1 µm switch, a C_off resistor of 22 kΩ or 28 kΩ moved the trip by -0.3 and -0.5 mV.
- The auto-zero switch's release kick was 4.4 mV at the dummy's input without mismatch, and the
  chain outputs drifted 111 mV through the compare phase, so any gain difference between the
  two chains of a comparator read as signal. A PMOS of 1.26 µm in that switch in place of
  0.42 µm cut the kick to 2.4 mV and the drift to 46 mV, and took seeds 7, 9 and 14 from 1.56,
  1.73 and 1.21 mV to 0.88, 1.42 and 0.77 mV. A PMOS of 1.68 µm gave 0.76 and 1.42 mV at seeds
  7 and 9 but read the window 0.3 mV narrow without mismatch, so 1.26 µm was kept.
- Twenty mismatch samples at tt (window bench, seeds 1 to 20) then gave 0.05 to 1.64 mV, 17 of 20
  within 1.5 mV. Seeds 13, 16 and 20 miss (1.64, 1.64 and 1.61 mV). Without mismatch the trips
  read 22.27 and -22.29 mV against 22.19 mV. Over the 20 samples the hi trip averages 22.20 mV
  with a spread of 0.77 mV and the lo trip -22.18 mV with 0.85 mV, so the window is centred and
  the spread alone sets the misses. The chains, the latch and the shared phase gates each add
  a similar share, as seed 7 showed. Open: the row needs about two thirds of this spread.
- The wider auto-zero PMOS did not help every sample. Seeds 10 and 13 moved from 0.18 and
  0.58 mV to 1.18 and 1.64 mV, both comparators together. The suspected cause, not shown, is the heavier load on the
  shared az1b phase, which moves its timing against the input switches. Not run further.
- With the 1 pF hold the trip bench settles for 40 cycles instead of 70. Seed 2 read the same
  trips within 0.003 mV, and a sample's trip run took 118 to 167 CPU s over the 20 seeds (mean
  140 s), against 168 CPU s for seed 16 before this cut and 182 to 190 s for this cut at 70
  cycles.

## Settling run at ss, lock drift

- With the V_mid and output buffer changes, `signoff sim signoff/aitra.toml loop --corner ss` missed lock on the settling run's drift, 21.6 ps over the last 20 cycles against 20 ps, while the phase had settled. The error did not decay through the window. It sat at 160 ps with single cycles 10 to 20 ps above it about every five cycles, the pattern of divided edges placed by 400 ps time steps. The same deck at 200 ps steps read 15.4 ps. The settling run now steps at 200 ps, and the trip run, whose figure needs tens of picoseconds, stays at 400 ps.
- In the same run the slower trip ramps read the upper trip at 1.34 ns and the lower at -1.30 ns, and with the band-switch hit of 0.26 ns the project's rows phase_at_trip_high and phase_at_trip_low at 1.60 and -1.56 ns, within 1.8 ns. The ramp of 0.037 ns a cycle had read 1.70 ns before the hit at ss in the sign-off run of 085f7d9.

## Window comparators at ss, 1.71 V, -40 C

The third cut fails the ss_cold crossing (crossing bench, window trip): the comparators never
switch in the sweep. The flags hold their last decision over several millivolts of vctrl. Not
fixed, so the third cut was withdrawn and the product keeps the second cut, which reads 0.93 mV
at ss_cold with the same bench. Every attempt below was run on a copy of the third cut.

- The cause of the memory is the strobed latch. A deck at ss_cold with vctrl stepped between
  17.4 and 25.4 mV (nominal 21.4 mV) shows a 1.5 ns strobe, 10.6 to 12.1 ns into the cycle. Both
  latch outputs rise together to about 0.5 V, and the 2/0.3 NMOS pair starts to regenerate only
  as the strobe closes. The outputs peak at 0.80 to 0.97 V, below the threshold of the SR gates,
  so the flag keeps the previous decision. The coupling capacitors, vaz (0.663 V) and the reset
  switches were not the cause: the latch inputs returned to within 0.2 mV of each other by the
  end of every reset.
- Minimum length (2/0.15) in both cross-coupled pairs takes the winning output to 1.70 V within
  the strobe, and the flag follows every step. An LVT NMOS pair at L=0.3 instead peaked at 1.1 to
  1.5 V, with one cycle at 0.84 V when the strobe closed, so it was not kept.
- With the 2/0.15 pairs alone, the ss_cold crossing read 3.63 mV (hi 24.7 mV, lo -18.8 mV, so the
  window is centred 3 mV high). At tt without mismatch the trip run read 22.23 and -22.30 mV,
  0.46 mV error, with a 0.70 mV dither band against no dither before.
- The centre shift comes from the chains' gain stage. At ss_cold it sits at 0.663 V, where its
  NMOS is near threshold, and during the compare phase the dummy's output still ramps at about
  0.8 mV/ns when the latch decides. The signal chain's output barely moves, so the decision
  depends on how far each chain has slewed rather than on its settled level.
- Two copies of every gain-stage device (m=2 in the chains and in the vaz replica), with the
  2/0.15 pairs, centred the window at ss_cold but made it narrow: 19.8 and -20.0 mV, 1.69 mV
  error. At tt it read 21.75 and -21.74 mV (0.69 mV error). Three copies read 22.55 and -22.45 mV
  at ss_cold (1.70 mV error) and 21.47 and -21.47 mV at tt (0.92 mV error). The tt window narrows
  as the stage current rises, and the ss_cold width does not move monotonically, so more current
  alone does not fix it.
- Open: the gain stage needs a bias that holds it well above threshold at ss_cold without moving
  the window at tt, and the latch needs the 2/0.15 pairs or a longer strobe. None of the runs
  above used mismatch, and the other three crossings were not run on these variants.

## Sign-off run of d0f9e96: two blocks benches timed out, and the pump's model bench at ff

- In the sign-off run of d0f9e96 (started 23:35 UTC on 20 December on a clean clone) the blocks
  bench at tt and ff passed its 60-minute limit and was stopped before it printed. At ss it
  finished in 59.0 wall minutes for 35.9 CPU minutes. The three loop benches started 16 minutes
  in, each with three ngspice runs at once (settling, trips and the model's block runs), so up to
  14 runs shared the 8 cores. Fix: the limit is a guard against a hung run, not a budget, and is
  now 120 minutes; the loop bench's block runs for the fit were cut (below), which shortens the
  time that the three runs share.
- The same run started bench model_pump at tt, ss and ff, because a bench that names cells runs
  at every corner whatever its no_corners says. At ff it found no committed parameter set and
  failed. Without its cells the bench gets an empty netlist, so it keeps them. Fix: the tt and ff
  parameter sets are generated again from the current blocks (`make model-fit CORNER=tt` and
  `CORNER=ff`) and committed, so that the bench refits the pump into the set of its own corner. The
  ss fit stops on its ring-rate cell (the bands in use at 125 °C do not exercise every band bit),
  so the committed ss set stays the one fitted before the ring was centred again; that set is open
  to the same refit once the ring-rate fit is mended.
- The modes bench at tt passed its 30-minute limit in the same run (a 1 µs deck of the whole
  block beside the loop benches); its guard became 60 minutes. The deck now runs 500 ns, with pd
  falling at 300 ns, and the guard is back at 30 minutes.
- The loop bench at tt stopped with "hi never held for 4 cycles on its ramp". The settled error at
  tt was -0.41 ns, and the trip ramp, aimed as if the loop settled at zero, carried the error only
  to +1.29 ns by its end, where hi had just begun to hold. Fix: the trip run now starts after the
  settling run and is aimed from its static error, beside the transistor run.
- CPU cuts in the fits: the loop bench's fit ran the detector at all three temperatures with the
  corner's V_mid, the Kpd at two other supplies, the preset and the power-down runs, and both the
  loop bench's and the blocks bench's fits ran the window bench's three bias runs. None of these
  reach the parameter set. They are left out (about 4.6 CPU minutes of window bias runs and 3 of
  detector runs a corner a bench).

## Window trip: the figure moves with the path of the search

- The window bench's mismatch sample 1 read 1.75 mV in the sign-off run of d0f9e96. The same
  header, netlist and deck run again by hand, with the nominal window differing in its ninth
  digit (a capacitor read back from its own run), read 0.84 mV: hi 21.99 mV against 20.49. Sample
  13 read 2.57 mV in the sign-off run and 3.20 mV by hand. With the longest time step at 100,
  200, 400 and 1000 ps, sample 1 read 0.81, 0.84, 1.04 and 1.13 mV and sample 13 2.64, 3.20,
  2.84 and 2.91 mV. The figure therefore carries about ±0.6 mV that depends on the path of the
  tracker and not on the comparator's offset alone.
- This agrees with the latch memory found on the third cut (above): where the strobed latch does
  not regenerate past the SR gates' threshold within the strobe, the flag keeps its previous
  decision, so the decision near the trip depends on the decisions before it. Not fixed; the row
  stays pending with this reason, and a latch that regenerates fully within its strobe at every
  corner is the next attempt.
- A shorter settling before the search (15 reference cycles in place of 70) was tried to cut the
  bench's 4.3 CPU minutes a sample: the hi trip read about 15.4 mV at cycle 22 against 20.5 mV
  settled, and the search never crossed it. The window's reference charges for about 1 µs after
  power-down ends (a time constant near 14 reference cycles), which the 70 cycles cover; the
  settling was kept.

## Loop at ff: the detector kept a reference edge through the divider's hold

- In the sign-off run of d0f9e96 the loop bench at ff read locked = 0: the transistor run's
  windowed cycles drifted 5.76 ns and the spur read +4.4 dBc, although the settling run locked
  with -0.40 ns. The waveforms show vp rising at about 10 mV/ns from the preset release
  (337.5 ns), before any edge, and vctrl 270 mV above vmid three cycles later; the error ran to
  -7.1 ns, slipped a cycle and settled again by 620 ns, after the window.
- Cause: the detector's flops are cleared only by their own up-and-down reset. While the divider
  is held, every reference edge leaves up set. The run released the hold so that the first
  divided edge came 0.40 ns before the reference edge (the settling run's error); that edge
  cleared the old up and the reference edge 0.3 ns later set a new one, which then pumped until
  the next divided edge, one cycle on, and again every cycle: the detector stayed a cycle ahead.
  At ss the first divided edge came after the reference edge and the old up was cleared under
  preset, so the same start locked. The logic releases preset and hold on one reference edge,
  where the old up would pump for a whole cycle whatever the sign of the error.
- Fix: the hold clears both flops (an NMOS on the reset node's input and a series PMOS in its
  pull-up, spice/pfd.sp), so the first edges after the release are compared as a pair. The
  behavioural detector of model/pfd.sp takes the same port. The transistor deck alone at ff from
  the same -0.40 ns start then locked (spur -46.0 dBc, -0.24 ns, 12.5 CPU minutes), and the
  sign-off run of 832f5c7 locked at tt, ss and ff. The detector's preset run keeps the new input
  low, so it still holds the pump's preset gating to an up held high. The edges bench at tt still
  reads no dead zone.

## Sign-off run of 832f5c7

- `bash .ci/run` on a clean clone passed: 84 wall minutes and 534.9 CPU minutes, signoff OPEN on
  aitra (38 of 42 rows, the rest pending) and on vco, and the three planted faults caught. The CPU
  is still 3.6 times the plan's 150 minutes; the loop bench's trip runs are the largest share.

## Loop bench, shorter trip run

- With the trip ramps narrowed to start at 0.75 windows and only 8 cycles of wait after the jump to
  the start, the trip run at tt read +0.89 and -0.92 ns in place of about +1.3 and -1.3 ns. The jump
  rang about 35% past its target, hi rose on the overshoot and was still high when the ramp began,
  so the fourth held cycle came at the ramp's start. The ring's offset now moves to each ramp's
  start over the wait, which leaves no overshoot worth the name, and a flag that is high when the
  watch begins must fall before its rise counts.
- Aimed with this corner's measured Kv and Kpd, the loop made about 0.88 of each aimed move at tt.
  A ramp aimed to end at 1.35 windows (1.76 ns) stopped at 1.54 ns there, which at ss, whose hi trip
  lay near 1.45 ns in the sign-off run of 832f5c7, would leave about 0.1 ns. The ramps now span 0.75
  to 1.5 windows.


## Sign-off run of 166c469

- `bash .ci/run` on a clean clone passed in 46 wall minutes and 289.5 CPU minutes, against 84 and
  534.9 for 832f5c7, still one minute over the plan's 45 and nearly twice its 150 CPU minutes. The
  ff loop bench set the rows' 39.4 minutes: its trip run ended 3.5 minutes after its transistor run.
- At ff the move to the hi ramp's start carried the error to 1.00 ns (the aim made about 1.0 of the
  move there, against 0.88 at tt), which is where hi trips at ff. hi held there for four cycles with
  the error steady, so the figure (0.99 ns, 1.15 ns with the hit) comes from the end of the move and
  not from the ramp. hi then fell at 1.02 ns and rose for good at 1.11 ns. The row holds either
  way, but the ramps should start lower, near 0.65 windows, so that every corner crosses its trips
  on the ramp.
- The hi trip at ss read 1.51 ns (1.76 ns with the hit) against 1.45 ns (1.71 ns) in the run of
  832f5c7, leaving 0.04 ns to the 1.8 ns row. The ramp there was a clean crossing at 0.02 ns a
  cycle from 0.99 ns.

## Sign-off run of 0f7776a: trip ramps as two decks

- With the hi and lo ramps as two decks beside the transistor run, the ramps starting at 0.65
  windows, the band switch beside the settling run and the output buffer's two rates side by side,
  `bash .ci/run` on a clean clone passed in 48 wall minutes and 334.2 CPU minutes. CI ran twelve
  ngspice runs on eight cores for about 20 minutes, so each got about 60% of a core: the two trip
  decks together took 40% more CPU than the one deck, and the transistor runs took 23 wall minutes
  against 17 to 19. The change was taken back, and the product is at the state of 166c469.
- Two parts of it worked and are the next changes to make alone. Started at 0.65 windows, the ff
  hi ramp crossed its trip on the ramp (1.21 ns, 1.37 ns with the hit) in place of the end of the
  move. The output buffer's rates side by side cut the planted faults' phase from 6.1 to 4.2
  minutes. The ss hi trip read 1.77 ns with the hit in that run.


## Window comparators, kick on the control line

The lo chain took vmid in its auto-zero and vctrl while it compared. Its C_off step to w2 at the
start of the compare phase pulled 0.39 fC into vctrl while the line sat on C_S alone, and the hi
chain took about as much back at the start of its auto-zero. The charge a cycle was near zero,
but the line sat high through each compare phase. The kick run of the window bench (the
comparators on a filter's line beside a filter with a plain load, from 9173f00) read a mean offset
of 1.69 mV at tt, 1.52 mV at ss and 1.77 mV at ff, with 1.23, 0.99 and 2.01 mV of it following w2
and a 50 MHz tone of 1.1 to 1.6 mV. Both chains now take vctrl in the auto-zero, the lo C_off steps
down from w2 to vss, and the two C_off charges return in the same instant of the slave phase.

- Reading the trip deck's level at 9.5 ns, with vctrl floating on C_S, put the window centre 0.42 mV
  low with the new chains (hi 20.64 mV, lo -21.49 mV, tt without mismatch, hand run of the trip
  search). The chains let go of vctrl about 2 ns after the rising edge, and their switch charge
  moves the line after they have stored it. The level is now read at 0.5 ns.
- With equal C_off in both chains, the lo half-window read 1.8% narrower than the hi one at tt
  (21.26 and -20.88 mV, hand run) and 2.1% with the old 200 Ω drive. The lo chain holds w2 as its
  auto-zero ends, while the hi chain follows the mean of w2 over the compare phase, higher on the
  ramp. A lo C_off of 2.02 µm in place of 2 µm (1.9% more) gave 21.25 and -21.24 mV.
- A drive window that closed at 16.5 ns, near the end of the slave phase, failed the ss trip search:
  the lo comparator never switched on its staircases (hand run). At ss the chains' auto-zero still
  draws on vctrl after 16.5 ns, and after the 37 mV move from the hi side to the lo side the line sat
  2.1 mV nearer vmid than its source, so the tracker stopped 0.05 mV short of the trip. With the
  window to 19.5 ns the same run read 19.42 and -19.70 mV.
- The kit capacitor for C_S, placed ahead of the comparators in the trip deck, shifted the kit's
  mismatch draws, so seed 3 read a hi trip of 19.95 mV against 20.98 mV on the main line with the
  hi chain unchanged. With C_S placed after the comparators the hi trips of seeds 1 to 4 came back
  within 0.2 mV of the main line's.
- The changed chains leave 0.19 mV at tt, 0.51 mV at ss and -0.44 mV at ff of mean offset on the
  filter's line, with tones of 0.55, 0.21 and 1.04 mV (kick run). The w2 kick is gone, but the
  lo chain now lets go of vctrl at the end of its auto-zero, as the hi chain does. Both auto-zero
  switches release their charge onto g1 there, and C_in passes it to vctrl, 0.26 fC at tt and
  0.36 fC at ff, while the line sits on C_S alone. The charge comes back when the auto-zero
  restarts in the slave phase, at ss partly after it ends. A small part still follows w2: the
  slope of offset against w2 as w2 charges gives -0.17, -0.28 and +0.07 mV at the settled w2, and
  a tt run at half the window current moved the offset by 0.10 mV (0.19 to 0.29 mV), where the main
  line's moved by 0.64 mV (1.69 to 1.05 mV). Open: an auto-zero switch that releases less charge
  onto g1, or an auto-zero that ends inside the slave phase.
- Twenty hand-run mismatch samples at tt (`AITRA_SEED=1..20 python3 benches/window.py`) read
  0.44 to 3.13 mV on the main line (13 within 1.5 mV) and 0.19 to 2.99 mV with the changed
  chains (11 within). The hi trips moved by at most 0.19 mV. The lo chain now steps the other way
  against its dummy, so each sample's lo offset changed sign. The twenty lo offsets averaged
  0.32 mV outward before and 0.26 mV inward after, which adds to the window's 0.8 mV narrowness
  at tt. Taking the lo chains into the latch the other way round, in place of swapping its
  outputs, gave seed 10 the same lo trip (-19.55 against -19.37 mV), so the output swap stays.
- The cuts below were judged by a hand-run copy of the kick deck that writes the last three cycles
  at a 20 ps step and takes the mean offset over the last cycle. On the product it reads 0.16 mV at
  tt, 0.55 mV at ss and -0.34 mV at ff. It shows the auto-zero switch opening about 0.5 ns before
  the input switch and taking 0.23 fC from vctrl through C_in at tt (0.19 fC at ss, 0.24 fC at
  ff). The input switch's own release then adds +0.11 fC at ss and -0.10 fC at ff.
- A dummy NMOS of 0.42 µm on g1, gated by az1b, overshot and gave +0.26 fC at release and a mean of
  1.21 mV at tt. With a dummy PMOS beside it the mean was 0.76 mV. An az switch with a 0.84 µm NMOS
  and a 0.42 µm dummy read 0.32 mV at tt. With the PMOS also doubled and a PMOS dummy added, it read
  0.04 mV at tt but -0.55 mV at ff (kick run of the window bench), so the ff release charge stayed.
- Dummies of 0.42 µm on the vctrl side of the input switch, gated by the opposite phase, brought ss
  from 0.55 to 0.19 mV but left ff at -0.41 mV. They took back 0.32 fC at ss, three times what the
  switch had left there. A 0.84 µm input switch with those dummies, together with the doubled az
  NMOS, read 0.13 mV at ss and -0.43 mV at ff. Opening the input switch before the az switch read
  -0.09 mV at tt and -0.46 mV at ff, with the input switch's release now the larger part.
- The kick run's figure is not the comparators' share alone. Their chains load vctrl like a switched
  capacitor toward vmid, and in this bench the filter lines sit 3.1 to 3.5 mV below the real
  vmid's mean (filter_alone_offset_mv of the kick run, cause not run down). With an ideal 3.7 mV source lifting both
  filters' vmid (a diagnostic copy, not a bench), the tt mean read -0.47 mV, and with -3.7 mV it
  read +0.79 mV. The line moves by about 0.21 mV for each millivolt of filter offset. At the
  filter's own offset the comparators' share at tt is therefore near -0.5 mV, and the 0.19 mV of
  the kick run is that share less the load term. The cut with the doubled az switch and both
  dummies read -0.57 mV in the same diagnostic. None of these cuts is kept.

## Logic, reference stops

- The first cut of the watchdog's release marked the end of reset with a flop that sampled lock's
  held clear, and `make lint` failed on it: Verilator's SYNCASYNCNET, a net used both as a flop's
  asynchronous clear and as another flop's data. The end of reset is now a three-flop count from the
  reference domain's reset, so the held clear reaches synchronous logic only through its own
  two-flop synchroniser.
- With the model's own reference stopped for 400 ns at N = 12 and brought back 8 ns early, the
  sequence run of `python3 benches/logic.py` had no lock again by 102 µs. The return's overshoot
  carried the phase past half a period, where the model's pump reads the error with the wrong sign,
  and the loop slipped cycles with vctrl 100 to 200 mV above V_mid and hi set. The run now moves the
  reference by a period at a wrap, as the closing-phase run does, which gives the model's detector
  the whole period of a tri-state detector, and it locks again 2.92 µs after the return.
- The search-stop case first required loss_of_lock to rise while the reference was stopped. In
  `AITRA_LOGIC_RUNS=search_gap python3 benches/logic.py`, at the first trial's 60 MHz divided clock,
  the watchdog fired 10 ns after the reference came back, because it sees the stop only through its
  synchronisers. The case now allows two reference cycles after the return.

## Half-window in detector time

- With the window block on the detector's transfer deck (its V_mid buffer makes vmid and its chains
  load vctrl), vctrl is no longer still after the slave phase: the chains kick it by several
  millivolts from 11 ns to 3 ns of the next cycle. The deck now reads vctrl and vmid at 9.5 ns of
  the next cycle, in the comparators' compare phase, where both are flat.
- Kpd per µA of Icp is 9% lower at ss than at tt and 13% higher at ff mostly because C_P is a MIM
  capacitor at the corner's capacitance, and C_w follows it: the sign-off run's Kpd and iwin (vmid
  ideal) with the capacitors read at each corner give the design window over Kpd as 1.30, 1.27 and
  1.31 ns at tt, ss and ff.
- Measured with the window block and the V_mid reservoir (XCM) at 3.6 pF, the half-window (design window from the
  measured iwin and capacitors over Kpd of vctrl - vmid) read 1.22, 1.26 and 1.25 ns at tt, 1.11,
  1.16 and 1.22 ns at ss and 1.28, 1.28 and 1.28 ns at ff, at -40, 27 and 125 °C (detector runs by
  hand, 2026-12-21). Kpd per µA of Icp rose 9.4% from 125 to -40 °C at ss, while the same deck with
  vmid held through 10 Ω moved 3.4%, and the former deck with vmid ideal through 100 Ω and no window
  block moved 0.2%.
- Cause: each reset returns C_P times vp - vmid into vmid. What the buffer has not returned when
  the reset ends (about a fifth at ss) stays on vp and adds to the next cycle, so Kpd rises by about
  a quarter over a stiff vmid. That share follows the buffer's recovery against the reset's length,
  which moves with process and temperature, while the window is a current on capacitors.
- The buffer's PMOS loads three times wider changed Kpd per µA at ss and -40 °C by 0.15% and moved
  vmid by 2.5 mV. Taken back.
- The V_mid reservoir (XCM in the window block) raised from 3.6 to 10.8 pF makes the reset's step on vmid a third as large. Kpd per µA then
  moved 4.9% between -40 and 125 °C at ss, Kpd fell by 2 to 7%, and the filter offset moved to
  -0.14, +0.08 and -0.34 mV at tt, ss and ff (from -0.48, -0.12 and -0.67 mV with the window block
  and 3.6 pF). Kept, with C_w at 17.9 µm to centre the window.
- The trip deck without mismatch reads the trips 3.6% inside the design window at tt, 3.3% outside
  at ss and 4.6% inside at ff (the same at tt with either C_M). That spread partly cancels the pump's,
  because the half-window is taken from the measured trips.
- `AITRA_JOBS=2 signoff sim signoff/aitra.toml blocks --corner ss` on this revision met every row it
  judges at ss (jitter is taken at tt only): the half-window read 1.346 ns at 125 °C, with 1.258 and
  1.313 ns at -40 and 27 °C, Kpd 15.02 mV/ns (the least over temperature), the filter offset
  -0.11 mV, in 24 wall and 32.6 CPU minutes. The model's peaking rose from 0.45 to 0.84 dB at ss
  against the sign-off run of 166c469, with G up to 17.3·10⁶/s at 27 °C.

## Filter offset with the changed comparator chains

- With both chains on vmid while they compare and the window block's vmid on the detector's
  transfer deck (its V_mid reservoir at 10.8 pF), the filter offset read at 9.5 ns after the edge was -2.88 mV at
  tt, -1.87 mV at ss and -3.44 mV at ff (transfer runs by hand on 9602209, 2026-12-21), against the
  filter_offset row of ±0.5 mV. With the old chains the lo chain's compare-phase kick had lifted
  vctrl by about 2 mV at that instant and hidden it. Read at 0.5 ns, where the comparators hold
  their sample, the offset was -2.26, -1.93 and -2.26 mV, nearly the same at every corner.
- The deck also read Kpd of vctrl - vmid 4 to 8% lower at 0.5 ns than at 9.5 ns, because vmid on
  10.8 pF still recovers from the reset's charge early in the cycle. The comparators weigh vmid over
  their compare phase, so the deck now takes vctrl at 0.5 ns and the mean of vmid from 3 to 9.5 ns.
- The reset switch's PMOS dummy went from 20.25 to 16 µm, which moved the offset by +1.3 mV, and
  then to 13.8 µm: -0.18, +0.34 and -0.37 mV at tt, ss and ff. With the new reading the
  half-window stood at 1.357, 1.398 and 1.34 ns, so C_w went from 17.9 to 18.3 µm: 1.284, 1.340 and
  1.274 ns (trips of the window bench without mismatch over the transfer deck's Kpd of vctrl - vmid
  at 15.80, 13.87 and 16.11 mV/ns, hand runs on the same day).

## Static error at the lo trip, ss

- The sign-off run of 250a0a7 read the lo trip at ss at -1.550 ns, -1.806 ns with the band-switch
  hit, against -1.8 ns (-1.60 ns in the run of 166c469). Its trip runs put the window's centre
  0.22, 0.09 and 0.21 ns below zero error at tt, ss and ff (hi / lo +1.08 / -1.53, +1.37 / -1.55 and
  +1.06 / -1.49 ns before the hit), about 3 mV of offset at tt and ff as the comparators see it,
  while the same run's transfer deck read -0.14, +0.35 and -0.32 mV. The reset dummy's resizing
  moved the deck's offset by about +2.1 mV, which alone shifts the loop's centre by about -0.13 ns,
  so the deck and the loop disagree on the offset before it. Not yet run down. The trip ramps also
  run while w2 still charges and at 0.02 ns a cycle, six times the drift of the temperature ramp,
  so each trip reads about 0.14 ns past it: the four cycles that the flag must hold, the filter's
  lag and the flag's synchronisers. Open: the trip ramps from presets with w2 held at its settled
  level, over ±0.3 ns around each trip, and the offset compared between the deck and the loop.

## Servo gate on from the start

- ngspice puts a brace expression into a B source as bare text, so `u(time-{a+b+c})` reads as
  time - a + b + c. The w2 servo's gate in the detector's transfer deck was on from the first
  nanosecond, and in the first loop decks it read w2 before the window current existed and set it
  about 80 mV low at tt, which rang out over ten cycles. The gate's start now goes in a parameter by
  name (`u(time-servo_from-10n)`), in the loop, transfer, window trip and trip decks. In the window
  trip deck the slip had moved the start by 20 ns only.

## Window current late in the loop decks

- The pump's bias, which sets Kpd and the window current, comes up about 130 ns into a deck with
  vreg and then settles with a time constant of about 60 ns (its 70 ns mirror filter): 50 mV off
  at cycle 9, within 0.3 mV by cycle 23 at tt and 25 at ss with the filter held in preset (start
  decks by hand on 885ec2d). A servo started at cycle 10 set w2 to 8 mV on its first step, and
  w2 still moved 0.91% over the first whole loop's window at tt. At ff the loop's static error
  followed the bias's tail and drifted 22.6 ps over the window, against 20.
- The whole deck now starts the servo seven cycles after the preset, lets w2 go one cycle before
  the window and settles 24 cycles: over the window vmid moved 0.018, 0.004 and 0.005 mV, w2
  0.031, 0.064 and 0.088% and the phase 5.2, 6.1 and 5.5 ps at tt, ss and ff (loop bench by hand
  on 885ec2d). The trip decks start their servo at cycle 20 and read a settled stretch at cycles
  30 to 35.

## Trip centre while w2 charged

- The earlier trip ramps put the window's centre 0.22 ns below zero error at tt, which the
  transfer deck's offset could not explain. Their hi ramp ran while w2 still charged: hi was read
  at +1.071 ns with w2 at 55 mV, 70% of its settled 78.7 mV, and lo at -1.542 ns with w2 at
  75.7 mV (the trip deck of 965acab by hand, w2 written out). With w2 held at its balance the
  centre reads -0.058, -0.045 and -0.068 ns at tt, ss and ff. What is left comes from the pump,
  whose gain follows vreg by about 0.14% a millivolt while the window follows it by about 0.12%,
  so the hi trip comes a little early.

## Band-switch deck at ss

- At ss, 125 C the band-switch deck's reference run failed its last time step (timestep too small
  on vc#branch at exactly 60 ns) with V_mid at 1.4061 V. The edges are read long before the end,
  and the deck now stops at 61 ns, which ran at every phase.

## Lock test after the step at ff

- The lock test held the step error to the step's sign for six cycles. At ff the loop's own
  overshoot crosses zero six cycles after the 1 ns step (-0.113 then +0.024 ns), so a locked loop
  read unlocked. The sign is now held over the first three cycles, where the model's loop at up to
  1.3 times G keeps it, and the error must end under a fifth of the step.

## Window trip search under KLU

- With KLU the window trip search took different time steps: at tt a trip moved 0.02 mV and w2's
  drift over the staircases went from 0.026 to 0.081 mV, against the deck's 0.1 mV check. That
  deck keeps the default solver, and the noise decks too, since KLU breaks .noise. The other
  transient decks of the block, modes and output buffer benches use KLU, with their figures equal
  to the default solver's to the printed digits and 6 to 42% less CPU time (bench runs by hand at
  tt and ss on 254816e and after).

## Reference spur of the whole loop

- The whole transistor loop takes its reference spur from vreg's 50 MHz tone. At tt on band 16
  vreg carries 1.28 mV at 50 MHz, which with Kv of 770 MHz/V is an FM index of 0.0197, or
  -40.1 dBc, against -39.9 dBc measured (whole deck by hand on 885ec2d). vctrl carries 0.56 mV,
  worth -47.3 dBc alone, so most of the tone reaches vreg directly. Each load was fed in turn
  from an ideal copy of its node (21 whole decks at tt by hand, figures at 64 points a carrier
  cycle).
- The charge pump steers its off currents into vreg. At lock the down pulse outlasts the up pulse
  by the static phase (-0.35 ns on band 16), so about 19 fC lands on vreg at each reference edge
  and about 10 fC more leaves it from 10 to 16 ns. With the steering switches fed from an ideal
  copy of vreg the spur read -47.2 dBc against -39.8 dBc.
- The window comparators take 0.25 fC from vctrl as their auto-zero ends, and vctrl sits 1 mV low
  on C_S until the slave phase. With the comparators fed from an ideal copy of vctrl the tone on
  vctrl fell from 0.55 to 0.19 mV and the spur read -44.4 dBc. The regulator's input takes no
  50 MHz charge.
- The review took the spur to follow w2 through the lo chain's C_off step. Since the comparator
  repair it does not: with w2 held through the window at its full and at half its level the spur
  read -40.6 and -39.5 dBc, and vctrl's tone 0.56 and 0.57 mV.
- Both shares grow with the static phase. The pump's edge charge was -59, -19 and +24 fC at -1.47,
  -0.35 and +0.64 ns (bands 15, 16 and 17), and the shares add in phase on band 16 and partly
  cancel on 15 and 17 (-39.4 and -45.7 dBc). With both removed the spur read -54.6 dBc. ss and ff
  were not run, nor a band near the window's edge.
- Open: the pump's off currents need a node of their own, held near vmid by a small buffer. An
  ideal buffer of 1 kΩ on 5 pF gave -47.4, -40.6 and -41.1 dBc on bands 16, 15 and 17, where the
  comparators then set the spur. Steering into vmid gave -46.1 dBc but lifted vmid by 1.3 mV
  through the compare phase, which moves the window.
- The spur measurement resampled the output at 16 points a carrier cycle, where the clock's 15th
  and 17th harmonics fold onto the carrier's sidebands: the loop's output read up to 1.7 dB off
  (-38.1 against -39.8 dBc), and a sharp square wave with a known index 12 dB off. It now takes
  256 points a cycle, with a pytest on the square wave.

## Half-window against the loop's trips

- The loop's trip decks read the half-window 5.8, 4.8 and 3.4% wider than the window_half row at
  tt, ss and ff (loop bench by hand on d689f8c, trips where the flags first decided). The row took
  Kpd of vctrl - vmid against vmid's mean over the compare phase. The dummy chain takes vmid in
  both phases, so vmid's recovery from the pump's reset cancels there, and the comparators weigh
  vmid where they hold vctrl. A vmid kick that followed the level, added to the window trip deck,
  moved the trips by 0.1 mV read at 0.5 ns and by the whole 1.3 mV read against the compare-phase
  mean (window trip decks by hand).
- The detector bench now reads vmid at 0.5 ns after the edge, as it reads vctrl, for Kpd of
  vctrl - vmid and for the filter offset. The row then read 1.332, 1.410 and 1.300 ns against the
  loop's 1.355, 1.407 and 1.307 ns. The rest splits into the comparators' trips on the filter
  against the window bench (+0.9, -2.2 and -0.4%), the loop's own Kpd (+0.3, +1.8 and -0.8%) and
  the ramp's lag (+0.4%).
- With the corrected reading the row missed at ss, so C_w went from 18.3 to 18.7 µm: 1.279, 1.354
  and 1.250 ns (blocks' detector and window decks by hand on d9c770b with the cells copied). The
  margins to 1.30 ns ± 5% are 0.8 to 1.2%, since the corner spread itself is about ±4%; a window
  that tracks Kpd would widen them. The filter offset with the new reading is -0.31, +0.14 and
  -0.46 mV against ±0.5 mV.

## Half-window at ff, near its floor

- With 37 kΩ before C_off, C_off at 2.06 and 2.08 µm and C_w at 18.7 µm, the CI run of 0eea81d read
  window_half at 1.307, 1.296 and 1.250 ns at tt, ss and ff. The row was met, but ff lay 1.2% over
  its floor of 1.235 ns, where we keep 2% from both ends. The trips read 1.2% over the design window
  at tt, 1.9% over at ss and 2.7% under at ff, and the design window over Kpd is itself lowest at ss,
  so the corners spread by 4.5%.
- Cause of the spread: the step on C_off lags the step on C_in through the resistor, and the chains
  integrate the difference. The lag narrows the trips, most at ss where the RC is longest.
- First try: 53 kΩ (l = 52 µm) to narrow ss against ff, with C_off at 2.085 and 2.105 µm and C_w at
  18.62 µm to widen every corner again. The trips read 0.9% over the design window at tt, 0.1% under
  at ss and 1.5% under at ff, and the half-window 1.314, 1.281 and 1.277 ns. But the loop bench at
  ff then read model_gain_fit at 10.16% against 10% (G fitted to the transistor step 19.14·10⁶/s
  against the model's 17.38), where the CI run of 0eea81d had read 8.26%. Not kept.
- Fix: the resistor and C_off as they were, and C_w at 18.56 µm, which widens the corners by 1.2 to
  1.5%: 1.325, 1.312 and 1.269 ns (Results, Window comparators by hand). model_gain_fit at ff then
  read 9.79%. With C_w at 18.55 µm it had read 8.91%, so the figure moves by about a point for
  changes that barely move the window, and the 53 kΩ try's 10.16% may be no more than that scatter.
  The row has under a point of margin at ff.
- A window current that tracks Kpd over the corners would spread the half-window less. It is not
  built.

## Trip deck at tt, a time step that collapsed

- With C_w at 18.55 µm the loop bench at tt stopped in its hi trip deck: ngspice gave "timestep too
  small" at 1.871 µs (trouble with node vhold#branch) and the bench gave no figure
  (`signoff sim signoff/aitra.toml loop --corner tt` on 16eeaec). The hi flag had first gone high at
  1.831 µs. 1.871 µs is 11 ns after a reference edge, where the w2 servo's gate opens just after the
  comparators' decision, with the loop sitting on the trip. The same deck ran at ss and ff. We have
  not run the cause down.
- C_w at 18.56 µm moves the window by 0.1%, and the same bench at tt then ran through and met every
  row it judges. The deck's weakness stays. Open: keep the servo's gate edge away from the
  comparators' decision, or hold the time step near it as the window bench's trip deck does.
- The V_mid filter's bypass NMOS (cf19855 and b80d84e) made the same deck stop at 1.971 and
  1.711 µs, each at a rising edge of the servo's gate, 11 ns after a reference edge. Rerun by hand
  from the run folder of b80d84e with the `.spiceinit` that signoff writes, the deck stopped at
  1.711 µs again. A 1 kΩ resistor before the hold input moved the stop to 1.911 µs, and smooth steps
  in the deck's flag counters left it at 1.711 µs. Gear ran through and read the held trip at
  1.2596 ns, and the servo gate's edges at 200 ps ran through at 1.2622 ns. Fix: the settling deck's
  trapezoidal steps damped with xmu=0.49, which ran through at 1.2583 ns in 3.6 CPU minutes against
  4.2 for gear. The loop bench's whole deck keeps plain trapezoidal steps, since it has never stopped.

## Static error at the lo trip, ss, with the comparators' trip error

- With the window_trip limit over Kpd added, the steady-state trip decks read the ss lo trip at
  -1.838 ns against -1.8 (lo held at -1.473 ns, hit 0.257 ns, ε 0.108 ns; loop bench by hand on
  d689f8c), after -1.806 ns without ε on the ramps of 250a0a7. The loop's trips lay 3 to 6% wider
  in detector time than the window_half row, which the half-window note above runs down. With Kpd
  read where the comparators hold vctrl and C_w at 18.7 µm the same bench read -1.777 ns at ss, and
  +1.692 ns at the hi trip (`signoff sim` of the loop bench at ss on ab98115).

## Loop bench by hand against the sign-off run

- `make loop` at tt on 54ac5ce read the static phase at -0.35 ns against -0.63 ns in the sign-off
  run of the same commit, the detector's Kpd at 16.37 against 16.57 mV/ns, the model agreement at
  2.7 against 8.3% and the fitted G's gap at 0.7 against 7.1%, while the ring's table agreed to
  nine digits, the spur within 0.3 dB and the trips within 0.03 ns. `signoff` starts ngspice with a
  `.spiceinit` that sets `ngbehavior=hsa`, as the kit's own ngspice set-up does for the devices'
  nf and W, and a hand run read none. The detector's transfer deck at tt in both modes gave Kpd
  16.56 against 16.37 mV/ns, filter memory 0.543 against 0.536 and the filter's phase edges 40 ps
  apart, while a resistor's and a transistor's DC currents agreed (decks by hand on 54ac5ce).
- Runs outside `signoff` now write the kit's ngspice set-up into their run folder, where ngspice
  reads it, and `make loop` at tt then gave the sign-off run's figures to their printed digits. The
  figures of runs "by hand" in the notes above were made without it; those of `signoff sim` with it.

## The drawn ring: band weights that were not binary

- The first drawn ring (ring bench by hand at tt, ss and ff on 2026-12-22, not committed) put the
  63 switches on one diffusion at 0.44 µm a finger under 63 capacitors at 0.79 µm, and joined each
  weight's switches to its capacitors by one metal-1 track a weight. A track's length followed the
  span of both rows, not the weight: weight 0's capacitor node carried 4.5 fF of wiring against a
  unit capacitor of about 2.8 fF, weight 5's 13.3 fF. The bench read 4 band reversals at every
  corner and steps of up to 4.7% (the band_order row allows none).
- Fix: unit cells. Each pair of units of one weight has its own switch island (out, gate,
  capacitor node, gate, out) under its two capacitor fingers, with the same short li joint, and a
  metal-1 bar a weight joins the pairs. The capacitor nodes' wiring then read 0.53, 0.86, 1.71,
  3.42, 6.86 and 13.73 fF, and the reversals went to 0.
- Weight 0's switch stands alone, so its capacitor node has a whole diffusion end where a pair
  shares one. The steps that turn weight 0 on read 1.19 to 1.23 times the others at every corner
  and temperature (weight 0 about 9% of a unit heavy). Its capacitor is now 0.70 µm wide against
  0.76 for the other units.

## The drawn ring: slower than its schematic

- On the unit-cell ring with the schematic's sizes the bench read code 0 at V_mid at ss and 125 °C
  at 754.7 MHz against the plan's 824 (the schematic with its wire estimates gave 860.2 in the CI
  run of 430165f), and the band range at ss at 2.02 against 2.15. The output node carried 25 fF of
  wiring against the schematic's estimate of 20 fF, and its coupling to the capacitor nodes (about
  9 fF) stays on it in code 0 through the switches' off state.
- The output bus moved over the switch row itself, the node trunks lost their vss shields and span
  the same 15 µm each, and the weight bars moved away from the bus: 23.7 fF with 6.6 fF to vss. That
  alone gave 764.5 MHz (probe of codes 0 to 63 at V_mid by hand, ss).
- Then the delay resistor went from 1.7 to 0.85 µm and the unit capacitor from 0.66 to 0.76 µm
  wide: code 0 at 839.8 MHz at 125 °C and a range of 2.165 at -40 °C (the lowest) in the same probe.

## The drawn ring: a larger band switch hit

- With 0.76 µm unit capacitors the CI run of 4fd1fb8 (`bash .ci/run` on a clean clone) met every
  band target at ss but read the static error at the ss lo trip at -1.813 ns against -1.8: the
  switch from code 31 to 32 hit the phase by 0.298 ns at ss against 0.26 on the schematic. The
  hit follows the capacitance that weight 5 switches in: the off capacitor nodes rest near 0 V and
  take their charge from the ring when the switch turns on. The ring's own switch deck at ss gave
  0.298 ns at 0.76 µm and 0.256 ns at 0.66 µm (by hand on the same extraction).
- Fix: the unit capacitor went back to 0.66 µm (weight 0 at 0.60). The band range at V_mid at ss
  and -40 °C then falls to about 2.05 against the plan's 2.15, while the absolute targets that the
  plan derives it from still hold: code 0 over 824 MHz at ss and 125 °C, code 63 under 582 MHz at
  ff and -40 °C. Charging the off capacitor nodes to their running mean would take the hit down
  and let the range grow again; it is not built.
- That CI run took 65 wall and 359.5 CPU minutes: Magic lists every finger, 434 MOS devices in the
  ring against 51 with m, and the whole transistor loop ran at 38 to 43 CPU minutes a corner
  against 7 to 8. `layout/merge_parallel.py` now merges parallel fingers of one size and nets into
  one device with m, keeping each net's junction area and perimeter and every capacitance, and the
  sign-off simulates that netlist (the oscillator row at ss read 901.563 MHz on both).
- The layout fault's copy first rebuilt the merged netlist too (`make extract`), and there `signoff
  extract` refuses the slipped layout before LVS can judge it, so the fault read as a failed build,
  which is no catch (CI run of 1988214). The fault now rebuilds the GDS alone.

## Window comparators: stale decisions at the slow, cold crossing

Runs by hand of the window bench's trip search (the `measure` of benches/window.py with the
sample switch, no mismatch unless named) on the comparators of commit aa7d85d and its drafts.
- The strobed PMOS latch of the earlier cut never switched at ss, 1.71 V, -40 °C. Its successor, a
  differential preamp with output offset storage and a StrongARM latch that regenerates from the
  falling reference edge, first fed the latch through a NAND hold latch: the hold latch loaded the
  latch's two outputs by its state and gave about 1 mV of hysteresis at the input. Two equal
  inverters now drive a NOR hold latch.
- The preamp's outputs were first reset through transmission gates to a level a PMOS threshold
  under vdd. At ss, -40 °C both devices of those gates were nearly off at that level, the outputs
  kept 18 mV of the last cycle, and the latch decided on it. They are now reset to vdd by PMOS
  switches with the whole supply as gate drive.
- The trip deck ran with time steps up to 200 ps, several times the latch's regeneration time
  constant, and the implicit integration then flips the sign of the latch's differential: the lo
  comparator decided against 135 mV of input for 30 cycles at ss, -40 °C. The deck now holds the
  step to 20 ps over 10.1 to 10.9 ns of every cycle with a breakpoint source; 5 ps gave the same
  decisions. Read that way, the nominal trip error is 0.28 mV at tt, 0.49 mV at ss, 0.69 mV at ff
  and 0.55 mV at ss, -40 °C, with hysteresis under 0.002 mV. The sign-off's own run at ss, 1.71 V,
  -40 °C (row window_cold, signoff sim on 9c65f59) reads a trip error of 0.564 mV and 0.098 mV of
  hysteresis.
- Four core copies in the preamp's tail slowed vmid's start on np: at ff, -40 °C vmid still moved
  21 µV in the last cycle of its 320 ns run against 20 µV. Two copies with 80 kΩ loads keep the
  gain near 8 and give 11 µV, as before the preamp.
- The window read 6% under its design value at ff and 2.6% over it at ss. A 37 kΩ resistor in
  place of 14 kΩ before C_off narrows that spread (16.66 and 18.97 mV at ss and ff with 37 kΩ,
  18.19 and 19.56 mV with 4 kΩ), and C_off at 2.06 and 2.08 µm recentres it: -2.7% at ff, +1.2% at
  tt and +1.9% at ss.
- Under the kit's mismatch (20 fixed-seed samples at tt, `signoff sim signoff/aitra.toml window
  --corner tt --samples 20` on aa7d85d) the trip error reads 0.27 to 2.66 mV, 17 of the 19 measured
  samples within 1.5 mV, and sample 16's lo comparator never switched in its staircase of ±0.5 mV
  while its tracker had closed near -20.55 mV: some samples show up to 0.4 mV of hysteresis that
  the nominal design does not. Switching the kit's mismatch on one subcircuit at a time (by hand,
  on the draft with 20 µA) put most of the spread in the auto-zeroed chains, signal against dummy,
  about 1 mV from their inverters and 1 mV from their switches, with the preamp and latch near
  the nominal. The row stays pending after this fourth attempt.

## Trip decks: a reference edge that moved between time steps, and a stretch read too long

The spur at the trips is read on a settled stretch of 10 cycles that each trip deck reaches by
stepping its ring back inside the held trip. In the CI run of 001da8b the tt hi deck failed that
stretch with 23 ps of phase drift, and the ss hi deck failed its stretch before the ramp with
25.45 ps (w2 moving 0.62% on the lo deck), where that stretch had been lengthened from 5 to 10
cycles for a second spur reading.
- Cause of the drift: single cycles in which the error jumped by about 18 ps and came back. The
  divided edges, read from the behavioural ring's excess phase, were steady to 0.3 ps; the buffered
  reference edge itself came 18 ps early. The reference source is a B source, which sets no
  breakpoints, and a time step of up to 400 ps that strode across its edge fed the reference buffer
  a coarser ramp in that cycle.
- Fix: a source of breakpoints holds the step to 50 ps over 0.3 ns either side of each source edge,
  as the window bench's trip deck does over its decisions. Rebuilt by hand from the CI run's tt and
  ss trip decks, the drift over the stretch inside the trip reads 2.1 and 7.0 ps at tt (hi, lo) and
  2.7 and 1.2 ps at ss, and the stretch before the ramp 2.4 to 11.3 ps.
- The stretch before the ramp stays at 5 cycles: at cycles 30 to 40 from the presets w2 still moves
  at ss, and the spur is read on the stretch inside the trip alone.

## CI time over its bound

The CI run of 001da8b took 50 wall and 354.1 CPU minutes on this 8-core machine against 45 and 180;
the runs of c92b83f and 1c306f0 on an earlier machine took 144.3 and 163.4. Counted from each
bench's own log, the loop bench took 158 CPU minutes (57.9 at ff), the blocks bench 82 and the
window bench 37.
- The comparators' redesign is not the cause. Side by side on this machine, the whole-loop deck at
  ff (first 0.5 µs) took 397 s with the new comparators and 388 s with those of 4d7967e, and the
  detector's transfer deck at tt 218 and 242 s.
- A deck's CPU time here moves with the machine's load by up to a factor of two: the window bench's
  trip deck took 57 s alone at 16:20 UTC, 83 s alone at 17:38 and 97 to 126 s with eight copies at
  once, all on 2026-12-22. The sign-off runs some 15 benches side by side (load average 14).
- Tried without a saving: the whole deck's largest step at 30 points a ring period in place of 50
  (1034 against 1047 CPU s at ff: the ring's edges set the step), and Gear integration on the
  window trip deck (63 against 57 s). Leaving the output buffer, whose input is idle there, out of
  the trip decks saved 31% of their CPU time.
- First attempt's end: the loop bench's trip decks and whole deck are the largest share.
- Second attempt (3dfdc5a): lanes, a lane a core, so that the benches side by side never run more
  ngspice processes than there are cores (the sign-off had run up to about 14 at once: each loop
  bench runs its whole deck beside its two trip decks), the trip decks' ramps started 0.2 ns inside
  the predicted trip in place of 0.3 ns (50 to 64 ramp cycles to the held flag against 70 to 84),
  and 12 settling cycles after the step back in place of 20. The CI run of 3dfdc5a took 51 wall and
  355.2 CPU minutes, no saving: the loop bench 157.0, the blocks bench 83.4, the window bench 34.0.
  The trip rows read the same to within 8 ps, and the spur at the trips within 0.5 dB.
- Measured while choosing the lanes (window trip deck, copies at once within one quarter hour):
  50 CPU s alone, 61 with four, 80 with eight, 101 with sixteen. Fewer lanes cost wall time
  faster than they save CPU time: at four, the sign-off's some 210 lone-run CPU minutes would take
  about 64 wall minutes. Alone, side by side with one other run, the whole deck at tt took 803 CPU s
  and a trip deck 497, against 1093 and 772 in the CI run of 26527a4.
- Tried without a saving worth its error: the detector's transfer deck with its largest step at
  100 and 200 ps in place of 50 took 143 and 98 CPU s against 185, but moved the filter offset from
  -0.195 to -0.309 and -0.481 mV against a row of ±0.5 mV; the whole deck at 50 ps steps in place of
  25 took 654 against 803 CPU s (not run to its figures, since the ring's frequency, and with it
  the static phase, moves with the step, and the ring table is read at 10 ps).
- The CI run of 7c61b42, the same with the logic's flow added (7.8 CPU minutes), took 47 wall and
  329.6 CPU minutes: the loop bench 133.9, the blocks bench 80.8, the window bench 38.7; that of
  eb03b1c, with the same decks, 50 and 350.5, so the count moves by a tenth or more from run to run.
- After two attempts: the sign-off's work, counted alone, is some 210 CPU minutes on this machine,
  so meeting 180 with the lanes' contention and 45 wall minutes together needs about 145; the loop
  bench's whole and trip decks are half of it.
- Third attempt (c84d14b): shared runs. The loop, model_pump, window_kick and window_cold benches ran
  again the decks that the blocks bench runs at the same corner (V_mid, the detector's transfer and
  currents, the regulator's tones and supply run, the ring table at the corner's temperature), some
  730 CPU s a corner in the CI run of eb03b1c. A run is now kept for one sign-off run under a key of
  what ngspice reads for it, and a bench whose deck has that key copies the kept log and outputs
  (`aitra/sim.py`). The CI run of c84d14b took 49 wall and 320.0 CPU minutes: the ngspice runs 278.5
  CPU minutes against 303.0 in that of eb03b1c (loop bench 129.0 against 150.4, model_pump 0 against
  12.9), 63 runs taken from another bench, and every figure of the sign-off table the same. The wall
  time did not fall: the whole deck at ff waited 638 s for a lane behind the window bench's samples
  and ended last, 19 minutes after its trip decks.
- After three attempts: 320 CPU minutes against 180. The loop bench's whole and trip decks (9 runs,
  about 150 CPU minutes in CI) and the window bench's 20 samples (38) are most of it.
- The CI run of 0eea81d, on a new machine of the same kind (8 cores), took 22 wall and 143.4 CPU
  minutes with every figure of the sign-off table the same as in the run of c84d14b: the loop bench
  48.7 and the blocks bench 38.3 CPU minutes, by the counts that the benches print. Every bench's
  count fell by a factor near 2.2, so the fall is the machine's and not the design's; the runs of
  c92b83f and 1c306f0 (144.3 and 163.4) were also made on a faster machine. Both bounds are met on
  this machine, and ci_time has left the pending list. On a machine like the one of c84d14b, CI
  would miss both again.

## Magic's extraction without a HOME

`make loop` in a fresh clone with HOME unset stopped in `make extract`: Magic exited on a
segmentation fault (-11) while it set up its tools. CI had never met it, since `.ci/run` gives an
empty HOME a folder of its own. The extraction's make rule now gives Magic `build/home` where HOME
is unset, and `make loop` from a fresh clone with HOME unset ran through (Results, Hand runs of the
loop bench).

## The drawn ring: the band-switch hit

Measured by the ring bench's band switch by hand (`AITRA_CORNER=tt python3 benches/ring.py switch`
and the same switch deck with one change at a time patched into the extraction of 0eea81d, not
committed). The committed ring read 0.204 ns at tt and 0.255 ns at ss, every phase early.

- The off capacitors of bit 5 do not sit near 0 V at the switch in this bench. vreg pulls their
  floating gates up as it rises, and they start from about 1.02 V. Holding them through 50 kΩ from
  an ideal source gave 0.149 ns at 0 V, 0.192 ns at 0.63 V (their running mean once switched on) and
  0.198 ns at 1.2 V, and 50 kΩ from each stage output to its weight-5 node (the stage's mean through
  an RC of about 3 ns) gave 0.207 ns. The level that the new capacitors start from is the smaller
  part of the hit, so no precharge path was built.
- The larger part is the band lines' timing. Behind the bench's 1 kΩ, bit 5's line carries 96 switch
  gates and 53 fF of wiring and rose over about 0.3 ns, while bits 0 to 4 fell within about 0.1 ns,
  so the ring ran for a few hundred ps with neither set of capacitors fully on. The first rising
  edge after the switch came 118 ps early. Ideal 20 ps band edges through 10 Ω (a diagnosis, not a
  design) gave 0.113 ns at tt and 0.166 ns at ss. With those edges, turning bits 0 to 4 off 50 ps
  after bit 5 turned on gave 0.071 ns at tt, and 100 ps gave 0.054 ns.
- Drivers in the vco with equal rise and fall left 0.142 ns at tt and 0.214 ns at ss with second
  inverters of 0.5/1 to 4/8 µm, and 0.144 ns at tt with 4/8 to 8/16 µm, because bit 5 still rose
  about 25 ps after bits 0 to 4 fell. A first inverter with a pull-up of 0.42/0.5 µm held the old
  bits on too long, and the edges came 0.165 ns late at tt.
- Drivers sized per bit (second inverter 4/8 to 8/16 µm, pull-up 0.42/0.15 µm) read 0.023, 0.024 and
  0.015 ns at tt, ss and ff, but 0.069 ns late at tt in the switch back from 32 to 31, where bit 5's
  larger gate load held it on longer. Fix: one driver size for every bit, with a pull-up of
  0.84/0.15 µm, whose turn-off follows the turn-on by about the same time in both directions (Results,
  Band-switch hit).

## V_mid filter, second cut

Start figures are from the window bench's V_mid deck (`aitra/window.py`) run by hand to 1.2 µs, with
vmid averaged over a reference cycle. The noise shares are from `python3 benches/jitter.py` with
AITRA_CORNER=tt on the committed tt parameter set (band 17, G 16.9e6/s, Kpd 16.57 mV/ns, vreg 1.419 V).

- The first cut of 0badeb5 (2.8 MΩ and 2 pF at the buffer's gate, a 1 µm bypass) took V_mid's share
  from 6.89 to 1.68 ps, but the replica had to charge the filter's 2 pF and its own 1 pF through the
  bypass. vmid was still 120 mV low 250 ns after the supply ramp at tt, -40 °C and 230 mV low 300 ns
  after it at ss, -40 °C, while the window bench reads V_mid from 280 to 320 ns and the loop decks
  count on it within 1 mV by the seventh cycle.
- Twice the replica's current without its own 1 pF still left vmid 1.2 mV low at 300 ns at ss,
  -40 °C. Four times the current with 2 pF moved vmid 22 µV over the deck's last cycle there, against
  the 20 µV that the V_mid deck allows. Four times the current with 1 pF settles within 8 µV at tt, ss
  and ff at -40, 27 and 125 °C, at the earlier level within 0.15 mV. The 2.8 MΩ resistor's own noise
  then leads the share, 1.9 of its 2.4 ps.
- The bypass stepped vmid up by 0.4 to 0.8 mV as it opened, 0.46 to 0.94 µs after the ramp and
  so inside the loop bench's measuring window at some corners. A 0.42 µm bypass alone stepped it by
  0.15 to 0.22 mV but tracked more slowly, and vmid moved 21 µV over the last cycle at ss, 125 °C.
  The bypass's gate taken from the timer itself, a slow opening with no inverters, weakened the
  switch before the capacitor had charged, and vmid sat 5.8 mV low at 1.1 µs at ss, -40 °C. Neither
  was kept. A 0.84 µm bypass with a 0.42 µm dummy on the filter side, whose gate opens as the
  bypass closes, leaves a step of -0.18 to +0.24 mV at the nine corners and temperatures.

## V_mid filter, loop start at ss

- The loop bench at ss on 85fa5de (`signoff sim signoff/aitra.toml loop --corner ss`) stopped
  before its rows, because the whole deck's measuring window was not settled. The phase drifted
  21.65 ps over it, against the 20 ps that the bench allows. The filter's bypass was a PMOS alone,
  which conducts little while vmid_ref is below its threshold, so the buffer's gate lagged the
  replica through the supply ramp. vmid reached 1.4 V at 188 ns, against 171 ns with the V_mid stage
  of 0eea81d, in the same deck rerun by hand with each. The ring's phase when the divider is released
  moved with it, and the start error came out at 2.00 ns in place of 0.97 ns. The loop's slow tail
  after the start leaves about 11 ps of drift in the window for each ns of start error at ss, which
  took the drift over the bench's bound.
- An NMOS beside the bypass, gated by the bypass's other phase, carries the start (cf19855). vmid then
  reached 1.4 V at 177 ns, and the loop bench at ss gave a start error of 1.04 ns and a drift of
  14.0 ps. The start error still falls anywhere within one ring period (1.27 ns at ss) after the
  bench's 1 ns aim, so a start error above about 1.85 ns would take the drift at ss past 20 ps with
  either bypass. The CI run of 0eea81d read 1.405 ns there.
- The NMOS changes the bypass's step as it opens. We read the step in the V_mid deck run to 1.2 µs,
  as vmid's mean over the second reference cycle after the opening less its mean over the cycle
  before. It is -0.36 to +0.26 mV at the nine corners and temperatures with the NMOS, against -0.19
  to +0.38 mV without it, the largest at ff, 27 °C and ff, 125 °C. At the loop bench's own corners
  the bypass opens at 646 ns (tt), 942 ns (ss) and 460 ns (ff), outside the measuring window from
  700 to 900 ns, and steps vmid by -0.04, +0.05 and -0.07 mV.
- The loop bench at tt on cf19855 (`signoff sim signoff/aitra.toml loop --corner tt`) stopped in
  its hi trip deck, where ngspice ended on "timestep too small" at 1.971 µs, on the rising edge of
  the deck's w2 servo pulse, four cycles after hi had risen. Its whole deck had settled, with a start
  error of 1.96 ns and a phase drift of 17.97 ps. Rerun by hand, the same trip deck ran through with
  the bypass of 85fa5de (the PMOS alone) and with the NMOS's body on vmid_ref in place of vss. With
  the time step's bound at 399 ps in place of 400 ps it failed a cycle earlier.
- With the NMOS in its own p-well on vmid_ref (b80d84e) the loop bench at tt failed the same way, at
  1.711 µs on the servo pulse's edge during the ramp, before hi had risen. The trip deck takes its
  ring fit and presets from the run's own block runs, which moved with the netlist. The failure
  comes and goes with small changes of the deck, always on the servo pulse's edges, so we read it
  as the deck's numerics there rather than the NMOS's doing. No run without the NMOS has been made
  on the later presets. The NMOS went back on vss (8e5e137), and the failure is open. Rerun by hand
  on the presets of cf19855, the hi trip deck ran through with method=gear in place of trap (274 s
  of wall time), and with the servo's gain cut from 100 mS to 30 mS it failed earlier, at 1.0515 µs.
  Neither change is in the bench, since each moves the trip figures at every corner. The fix that
  went in, damped trapezoidal steps in the settling deck, is under Trip deck at tt, a time step that
  collapsed.

## Regulator bandwidth at ff, the lowest tone aliased

- The CI run of 1f5c077 (`bash .ci/run` on a clean clone) read the regulator's bandwidth at ff as
  28.3 MHz, and with that pole the model's peaking at ff read 2.15 dB against 1.5, the only row that
  run lost. The tone at 5 MHz read a gain of 1.634 at code 0. The tone measure resampled vreg at
  400 points a cycle of each tone, 2 GHz for the lowest, and the ring's ripple at code 0 and ff
  aliased onto it. The same measure had read 230 MHz at ff in the CI run of 0eea81d and 346.5 MHz on
  cf19855, and +2.88 dB of peaking there, which we had taken for scatter.
- Fix: the tone is integrated over the simulator's own points, 20 ps apart, which resolve the
  ripple. On the waveforms of that CI run it reads 186, 64 and 344 MHz at tt, ss and ff, the 5 MHz
  gain 0.993 at ff and code 0, and every tone within 0.75 dB of it up to 80 MHz. A known-answer
  test puts a ripple 5 MHz off 2 GHz beside the tone, which the resampled measure read wrong.
- The window bench's kick run read its tone on the control line by the same resampling. Both now
  use one tone measure in `aitra/waveform.py`. On the waveforms of the CI run of f73e06f the
  regulator's bandwidths read as in that run, and the kick's tone moves by at most 0.0006 mV.
