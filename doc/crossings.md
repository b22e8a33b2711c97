# Crossings

The three sign-off corners pair slow devices with a low supply, heat and high resistors and
capacitors, and fast devices with a high supply, cold and low ones. The specification's ranges
allow the other pairings too, so each block's shortest bench runs once at four crossings that
the sign-off corners leave out.

| crossing | devices | supply (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | typical |
| ff_hot | ff | 1.71 | 125 | typical |
| ss_low_rc | ss | 1.71 | 125 | low |
| ff_high_rc | ff | 1.89 | -40 | high |

The benches are the short ones that each block already has:

- reference buffer and detector: duty cycle, reference edges in power-down and ref_on edges, detector dead zone and gain (edges bench)
- V_mid from the window block's own bias
- Kpd from one step of the time error from -1 to +1 ns at V_mid (detector bench)
- ring frequency at V_mid at codes 0 and 63, with the vco's own copies of the next stages as load (ring bench)
- the regulator's start from a supply ramp at code 0 with vctrl at V_mid (regulator bench)
- the window's trip error at nominal, without mismatch (window bench)
- divider counts at N = 12 and 16 up to 1.3 GHz, or the ring's code 0 rate if higher (divider bench)
- output buffer runts, gated edges and bypass errors with a 1.3 GHz ring (output buffer bench)

Each figure is judged against its row of the specification where one exists, and otherwise against
the block's target in the plan (Kpd at least 14 mV/ns, reference duty cycle 50 ± 3%, code 0 at or
above 800 MHz and code 63 at or below 600 MHz at V_mid). A check that fails to run is listed as a
failure with its error. The run takes about 40 CPU minutes, one ngspice process at a time:

    python3 benches/crossings.py --table build/crossings/table.md

## Results

The script ran once, from 15:44 UTC on 2026-12-20, on an export of commit 17190b0 (schematics with
junction areas and wire estimates, no extraction). Three figures failed there. After the output
buffer and the detector's measure were changed, two checks ran again at ss_cold alone, and the
window check at all four crossings after its window current was corrected:

- `python3 benches/crossings.py --crossing ss_cold --only "output buffer"`, from 21:19 UTC on
  2026-12-20 on commit 306d669 (V_mid and the output buffer)
- `python3 benches/crossings.py --crossing ss_cold --only "refbuf and pfd"`, from 20:57 UTC on
  2026-12-20 on commit 384f912 (V_mid, the reference buffer and the detector)
- `python3 benches/crossings.py --only "window trip"`, from 21:55 UTC (ss_cold) and 22:31 UTC (the
  other three) on 2026-12-20 on an export of commit d451223 with the corrected window check, whose
  window comparators and V_mid are the ones of this revision

The ss_cold rows of the first two checks and every window row below come from these reruns, and
every other row from the first run. The output buffer and detector rows of the other three crossings were not rerun, so they
describe the earlier restorer and the earlier dead-zone measure. The detector's clear by the divider's hold (commit
473d349) came after all of these runs, and no crossing has been run on it yet.

- The output buffer gave 1746 runts with a 1.3 GHz ring at ss_cold, against none at the sign-off
  corners. The ring's code 0 runs at 1182 MHz at V_mid there, so its fastest band can come near this
  rate. Every runt was a low pulse, because the output was high for 472 ps of the 769 ps period
  (61%). The restorer's first inverter ran from vdd with its input swinging only to vreg, so its trip
  point sat well below half of vreg and moved with vdd, vreg and temperature. The restorer now starts
  with two inverters on vreg built from the ring's own LVT devices and lengths, so their trip point
  follows the ring's, and the supply crossing to vdd comes after them where the edges are fast. The
  rerun gives no runts, and the output is high for 50.1% of the period (median of 857 pulses).
- The window's trip error at nominal read 1.54 mV at ff_hot in the first run, against 1.5 mV in row
  window_trip. That check gave the comparators a quarter of the window current, so it tested a
  5 mV window in place of 22 mV. With the window current itself the four crossings read 0.21 to
  1.10 mV (ff_hot 1.10 mV). A later cut of the comparators, with better matching at tt, held its
  last decision at ss_cold and never switched in this check, so it was withdrawn.
- The detector's dead-zone figure read 6.5 ps at ss_cold, where the transfer is a line of gain 1.00
  with a -3.7 ps offset. The old measure took the largest error whose net width fell under half of
  it, so an offset counted as a dead zone, and the deck's 50 ps step ceiling scattered edge times
  by up to 8 ps. The figure is now the width of the flat part of the transfer that holds the fitted
  line's zero, and the step is held to 10 ps. The rerun reads no dead zone, a gain of 1.00 and an
  offset of -3.7 ps.

| block | crossing | figure | value | row | result |
|---|---|---|---|---|---|
| refbuf | ss_cold | duty cycle (%) | 50.32 | 47 to 53 | pass |
| refbuf | ss_cold | ref edges in power-down | 0 | ≤ 0 | pass |
| refbuf | ss_cold | ref_on rising edges in power-down | 6 | ≥ 5 | pass |
| pfd | ss_cold | dead zone (ps) | 0 | ≤ 0 | pass |
| pfd | ss_cold | gain (net width over error) | 1 | 0.9 to 1.1 | pass |
| wincomp | ss_cold | V_mid (V) | 1.512 | 1 to 1.7 | pass |
| chargepump | ss_cold | Kpd at V_mid (mV/ns) | 15.65 | ≥ 14 | pass |
| vco | ss_cold | code 0 at V_mid (MHz) | 1182 | ≥ 800 | pass |
| vco | ss_cold | code 63 at V_mid (MHz) | 543.5 | ≤ 600 | pass |
| regulator | ss_cold | vreg minus vctrl after the start (mV) | 1.682 | ≤ 50 | pass |
| wincomp | ss_cold | trip error at nominal (mV) | 0.9295 | ≤ 1.5 | pass |
| divider | ss_cold | miscounts, N = 12 and 16, to 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ss_cold | runts at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ss_cold | gated edges at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ss_cold | bypass errors | 0 | ≤ 0 | pass |
| refbuf | ff_hot | duty cycle (%) | 50.14 | 47 to 53 | pass |
| refbuf | ff_hot | ref edges in power-down | 0 | ≤ 0 | pass |
| refbuf | ff_hot | ref_on rising edges in power-down | 6 | ≥ 5 | pass |
| pfd | ff_hot | dead zone (ps) | 0 | ≤ 0 | pass |
| pfd | ff_hot | gain (net width over error) | 1 | 0.9 to 1.1 | pass |
| wincomp | ff_hot | V_mid (V) | 1.231 | 1 to 1.7 | pass |
| chargepump | ff_hot | Kpd at V_mid (mV/ns) | 15.27 | ≥ 14 | pass |
| vco | ff_hot | code 0 at V_mid (MHz) | 908.5 | ≥ 800 | pass |
| vco | ff_hot | code 63 at V_mid (MHz) | 349.9 | ≤ 600 | pass |
| regulator | ff_hot | vreg minus vctrl after the start (mV) | 10.75 | ≤ 50 | pass |
| wincomp | ff_hot | trip error at nominal (mV) | 1.096 | ≤ 1.5 | pass |
| divider | ff_hot | miscounts, N = 12 and 16, to 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_hot | runts at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_hot | gated edges at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_hot | bypass errors | 0 | ≤ 0 | pass |
| refbuf | ss_low_rc | duty cycle (%) | 50.2 | 47 to 53 | pass |
| refbuf | ss_low_rc | ref edges in power-down | 0 | ≤ 0 | pass |
| refbuf | ss_low_rc | ref_on rising edges in power-down | 6 | ≥ 5 | pass |
| pfd | ss_low_rc | dead zone (ps) | 0 | ≤ 0 | pass |
| pfd | ss_low_rc | gain (net width over error) | 0.9999 | 0.9 to 1.1 | pass |
| wincomp | ss_low_rc | V_mid (V) | 1.446 | 1 to 1.7 | pass |
| chargepump | ss_low_rc | Kpd at V_mid (mV/ns) | 16.47 | ≥ 14 | pass |
| vco | ss_low_rc | code 0 at V_mid (MHz) | 962.8 | ≥ 800 | pass |
| vco | ss_low_rc | code 63 at V_mid (MHz) | 436.9 | ≤ 600 | pass |
| regulator | ss_low_rc | vreg minus vctrl after the start (mV) | 0.236 | ≤ 50 | pass |
| wincomp | ss_low_rc | trip error at nominal (mV) | 0.7331 | ≤ 1.5 | pass |
| divider | ss_low_rc | miscounts, N = 12 and 16, to 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ss_low_rc | runts at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ss_low_rc | gated edges at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ss_low_rc | bypass errors | 0 | ≤ 0 | pass |
| refbuf | ff_high_rc | duty cycle (%) | 50.26 | 47 to 53 | pass |
| refbuf | ff_high_rc | ref edges in power-down | 0 | ≤ 0 | pass |
| refbuf | ff_high_rc | ref_on rising edges in power-down | 6 | ≥ 5 | pass |
| pfd | ff_high_rc | dead zone (ps) | 0 | ≤ 0 | pass |
| pfd | ff_high_rc | gain (net width over error) | 1 | 0.9 to 1.1 | pass |
| wincomp | ff_high_rc | V_mid (V) | 1.268 | 1 to 1.7 | pass |
| chargepump | ff_high_rc | Kpd at V_mid (mV/ns) | 15.16 | ≥ 14 | pass |
| vco | ff_high_rc | code 0 at V_mid (MHz) | 1083 | ≥ 800 | pass |
| vco | ff_high_rc | code 63 at V_mid (MHz) | 414.8 | ≤ 600 | pass |
| regulator | ff_high_rc | vreg minus vctrl after the start (mV) | 5.686 | ≤ 50 | pass |
| wincomp | ff_high_rc | trip error at nominal (mV) | 0.2087 | ≤ 1.5 | pass |
| divider | ff_high_rc | miscounts, N = 12 and 16, to 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_high_rc | runts at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_high_rc | gated edges at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_high_rc | bypass errors | 0 | ≤ 0 | pass |
