Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it and reported faults that they could show. A second reading of the plan and the
specification added six cases (C1 to C6). Each finding below keeps its failing case, its severity,
the fix taken into the plan or the circuit, and the test or run that covers it. Where that test
comes with later work, the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A counter clocked by the reference counts the 1 MHz beat of a 51 MHz divided clock, so every
       search trial reads slow.
     - serious
     - Counter and watchdog in the divided-clock domain, gate through a two-flop synchroniser, count
       returned by a toggle handshake.
     - Logic bench, reset test and flow. Not built yet (pending ``logic``).
   * - R2
     - Sampling an R·C decay makes Kpd follow τ^1.5, so G spreads from 7·10⁶/s to 15·10⁶/s.
     - serious
     - vp is reset to vmid once a cycle. Icp is a switched-capacitor current scaled by the ring's
       overdrive, so Kpd is a capacitor ratio.
     - Bench ``blocks`` prints ``kpd_mv_per_ns``, ``icp_ua`` and ``loop_gain_min_per_us`` /
       ``loop_gain_max_per_us`` at each corner. The bandwidth and peaking rows wait for the model.
   * - R3
     - Comparator trip error and hysteresis were left out of the window budget, so the loop hunts
       between two bands.
     - serious
     - Auto-zeroed comparators, both type-I inequalities with ε, h, t and p, band step at most 2.0%,
       and no reverse step during the tracker's hold.
     - Row ``window_trip`` (bench ``window``, 20 mismatch samples). The hunting case needs the logic
       bench (pending).
   * - R4
     - V_mid = 1.15 V is too low: the ring misses 800 MHz at ss and Kv reaches 3 to 4 /V.
     - serious
     - V_mid near 1.4 V with an LVT ring and pass device, Kv at most 1.25 /V, oscillator figures
       worst over -40, 27 and 125 °C.
     - Bench ``blocks`` prints Kv and every band at three temperatures and three control voltages
       per corner. Rows ``range_low``, ``range_high``, ``band_*``.
   * - R5
     - The band plan does not survive the extraction slowdown, and the range rows would not show it.
     - serious
     - Row ``window_coverage``. Schematics carry junction areas and wire estimates, and the ring is
       re-centred from its extraction once drawn.
     - Row ``window_coverage`` on the schematic now. The extracted ring comes with the layout
       (pending ``vco_layout``).
   * - R6
     - The transistor loop run was shorter than the lock detector, so the output stayed gated.
     - serious
     - No logic acts in the run. Band, ratio, gate and force are presets, and lock, spur, phase
       and power come from the waveforms.
     - Bench ``loop``: preset band from its own ring sweep at the corner, 1 ns start error, figures
       from the waveforms, its run time printed as ``loop_minutes``.
   * - R7
     - Filter kT/C and OTA noise exceed their jitter share.
     - moderate
     - C_P near 2.5 pF, C_S at least 0.25 pF, Icp near 25 µA, kT/C added analytically.
     - Row ``jitter`` with the model (pending ``model``).
   * - R8
     - Bypass went through the lock gate, so bypass gave no clock from reset.
     - serious
     - A separate reference path in the output buffer, retimed on ref, fed from refbuf's output
       that power-down never stops.
     - Bench ``modes``: bypass with power-down set and with the ring running
       (``bypass_errors``). Bench ``outbuf``: ``runt_count`` over bypass toggles.
   * - R9
     - A stopped reference froze the flags at locked with the output open.
     - moderate
     - Watchdog in the divided-clock domain closes the gate and sets loss_of_lock.
     - Logic bench with the reference stopped. Not built yet (pending ``logic``).
   * - R10
     - Writing N while locked set loss_of_lock and could load a mixed modulus.
     - moderate
     - An accepted RATIO write restarts the loop without loss_of_lock, and n loads only while the
       divider is held.
     - Divider bench loads n only under hold. The RATIO write case needs the logic bench (pending).
   * - R11
     - The tracker could fire during the phase-step comparison.
     - moderate
     - The band is forced in the model and the transistor run during the comparison.
     - Row ``model_agreement`` with the model (pending ``model``).
   * - R12
     - The static error had the wrong sign for a slow band.
     - minor
     - e = −δ/G.
     - None needed. The loop measurement is tested for the sign of e.
