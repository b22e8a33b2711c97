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

