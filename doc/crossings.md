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
failure with its error. `make crossings` runs the four crossings side by side, each in its own
folder and one ngspice process at a time, and writes the table below to build/crossings/table.md:

    AITRA_JOBS=1 python3 benches/crossings.py --jobs 4 --table build/crossings/table.md

## Results

`make crossings` ran from 08:11 UTC on 2026-12-23 on commit f73e06f: the drawn ring's merged
extraction with its band drivers in every check that holds the vco, the V_mid filter, the
regulator's larger input pair and C_w at 18.56 µm. It took about 10 wall minutes on four cores.
Every one of the 60 checks passed. The slow, cold crossing's window trip reads 0.546 mV, and code 63
at V_mid reads 559.6 MHz at ss_cold, the closest any crossing comes to its 600 MHz bound.

The run of 6dce600 (2026-12-22, circuits of aa7d85d) had also passed all 60 checks, with the
ss_cold trip at 0.548 mV and code 63 at 560.5 MHz there. The first table, run on schematics before
the ring was drawn, found runts of the output buffer at ss_cold, a fault of the detector's dead-zone
measure and the window check's quarter current, which the design failures record.

Run 2026-12-23 08:11 UTC on commit f73e06f.

| block | crossing | figure | value | row | result |
|---|---|---|---|---|---|
| refbuf | ss_cold | duty cycle (%) | 50.29 | 47 to 53 | pass |
| refbuf | ss_cold | ref edges in power-down | 0 | ≤ 0 | pass |
| refbuf | ss_cold | ref_on rising edges in power-down | 6 | ≥ 5 | pass |
| pfd | ss_cold | dead zone (ps) | 0 | ≤ 0 | pass |
| pfd | ss_cold | gain (net width over error) | 1 | 0.9 to 1.1 | pass |
| wincomp | ss_cold | V_mid (V) | 1.513 | 1 to 1.7 | pass |
| chargepump | ss_cold | Kpd at V_mid (mV/ns) | 16.45 | ≥ 14 | pass |
| vco | ss_cold | code 0 at V_mid (MHz) | 1140 | ≥ 800 | pass |
| vco | ss_cold | code 63 at V_mid (MHz) | 559.6 | ≤ 600 | pass |
| regulator | ss_cold | vreg minus vctrl after the start (mV) | 2.242 | ≤ 50 | pass |
| wincomp | ss_cold | trip error at nominal (mV) | 0.5461 | ≤ 1.5 | pass |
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
| chargepump | ff_hot | Kpd at V_mid (mV/ns) | 15.23 | ≥ 14 | pass |
| vco | ff_hot | code 0 at V_mid (MHz) | 900 | ≥ 800 | pass |
| vco | ff_hot | code 63 at V_mid (MHz) | 369.5 | ≤ 600 | pass |
| regulator | ff_hot | vreg minus vctrl after the start (mV) | 8.588 | ≤ 50 | pass |
| wincomp | ff_hot | trip error at nominal (mV) | 0.7528 | ≤ 1.5 | pass |
| divider | ff_hot | miscounts, N = 12 and 16, to 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_hot | runts at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_hot | gated edges at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_hot | bypass errors | 0 | ≤ 0 | pass |
| refbuf | ss_low_rc | duty cycle (%) | 50.22 | 47 to 53 | pass |
| refbuf | ss_low_rc | ref edges in power-down | 0 | ≤ 0 | pass |
| refbuf | ss_low_rc | ref_on rising edges in power-down | 6 | ≥ 5 | pass |
| pfd | ss_low_rc | dead zone (ps) | 0 | ≤ 0 | pass |
| pfd | ss_low_rc | gain (net width over error) | 1 | 0.9 to 1.1 | pass |
| wincomp | ss_low_rc | V_mid (V) | 1.446 | 1 to 1.7 | pass |
| chargepump | ss_low_rc | Kpd at V_mid (mV/ns) | 15.58 | ≥ 14 | pass |
| vco | ss_low_rc | code 0 at V_mid (MHz) | 920.6 | ≥ 800 | pass |
| vco | ss_low_rc | code 63 at V_mid (MHz) | 444.5 | ≤ 600 | pass |
| regulator | ss_low_rc | vreg minus vctrl after the start (mV) | 0.391 | ≤ 50 | pass |
| wincomp | ss_low_rc | trip error at nominal (mV) | 0.3779 | ≤ 1.5 | pass |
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
| chargepump | ff_high_rc | Kpd at V_mid (mV/ns) | 15.13 | ≥ 14 | pass |
| vco | ff_high_rc | code 0 at V_mid (MHz) | 1078 | ≥ 800 | pass |
| vco | ff_high_rc | code 63 at V_mid (MHz) | 443.3 | ≤ 600 | pass |
| regulator | ff_high_rc | vreg minus vctrl after the start (mV) | 4.582 | ≤ 50 | pass |
| wincomp | ff_high_rc | trip error at nominal (mV) | 0.3874 | ≤ 1.5 | pass |
| divider | ff_high_rc | miscounts, N = 12 and 16, to 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_high_rc | runts at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_high_rc | gated edges at 1300 MHz | 0 | ≤ 0 | pass |
| outbuf | ff_high_rc | bypass errors | 0 | ≤ 0 | pass |
