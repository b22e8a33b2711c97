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
     - Logic bench cases ``search_lock_n12`` to ``search_lock_n16`` (counts checked against the
       model's ring) and the reset test. The flow is not built yet (pending ``flow``).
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
     - Row ``window_trip`` (bench ``window``, 20 mismatch samples, still unmet and pending). Logic
       bench case ``window_offset_lowest_gain``: both trips moved 1.5 mV at the lowest Kpd, no
       reverse band step.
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
     - Row ``window_coverage`` on the drawn ring's extraction: 0% at tt, ss and ff (CI run of
       c92b83f), after the band plan was centred again on that extraction (resistor 0.85 µm, weight
       0's capacitor trimmed); the ring's own row ``range_high`` in ``signoff/vco.toml`` (901.7 MHz at
       ss at 1.5 V, same run).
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
     - Row ``jitter`` (estimate in bench ``blocks`` at tt, with the filter's kT/C added
       analytically and tested in ``tests/test_jitter.py``). Met in the sign-off run of 166c469 at
       10.6 ps (V_mid 6.9, regulator 6.7, filter 4.1, ring 1.7, pump 0.7 ps), after V_mid's bias
       core was made eight times larger.
   * - R8
     - Bypass went through the lock gate, so bypass gave no clock from reset.
     - serious
     - A separate reference path in the output buffer, retimed on ref, fed from refbuf's output
       that power-down never stops.
     - Bench ``modes``: bypass with power-down set and with the ring running
       (``bypass_errors``), from the power-down operating point with a one in the masters of the
       ring path's flops. Bench ``outbuf``: ``runt_count`` over bypass toggles.
   * - R9
     - A stopped reference froze the flags at locked with the output open.
     - moderate
     - Watchdog in the divided-clock domain closes the gate and sets loss_of_lock.
     - Logic bench case ``reference_stop``.
   * - R10
     - Writing N while locked set loss_of_lock and could load a mixed modulus.
     - moderate
     - An accepted RATIO write restarts the loop without loss_of_lock, and n loads only while the
       divider is held.
     - Divider bench loads n only under hold. Logic bench case ``ratio_write_locked``.
   * - R11
     - The tracker could fire during the phase-step comparison.
     - moderate
     - The band is forced in the model and the transistor run during the comparison.
     - Row ``model_agreement`` (bench ``loop``, band forced in both runs).
   * - R12
     - The static error had the wrong sign for a slow band.
     - minor
     - e = −δ/G.
     - None needed. The loop measurement is tested for the sign of e.
   * - C1
     - Reset sets power_down, refbuf stops its output, and the bypass path and the logic clocked
       from it have no clock, so power_down can never be cleared.
     - serious
     - refbuf has a second output, ``ref_on``, that pd never stops. It feeds the output buffer's
       bypass path and clocks the logic. pd stops only the analog branch ``ref``.
     - Bench ``modes``: bypass with pd set from the start (``bypass_errors``) and
       ``pd_current_ua`` with ``ref_on`` running. Bench ``blocks`` (edges) prints
       ``ref_on_edges_in_pd`` and ``ref_edges_in_pd``. The first register write with power_down set
       is logic bench case ``register_write_in_pd``.
   * - C2
     - After a RATIO write or restart the gate stays open, so the band search puts trial bands
       (up to about 960 MHz in a fast part) on clk_out.
     - serious
     - The gate closes whenever lock is low, and the divider hold and band changes start only after
       it has closed. The rule is in the logic's description.
     - Logic bench cases ``ratio_write_locked`` and ``restart_locked``.
   * - C3
     - The reset phase ends at a fixed delay after the falling reference edge. Late at a slow
       corner, it swallows early down pulses, so a fast band can settle about 10 ns off with vctrl
       inside the window.
     - serious
     - The reset and slave phase ends 4.3 ns after the falling edge at tt and at most 15.7 ns
       after the rising edge at ss, more than 1.3 ns before the -3 ns edge of the pulse zone.
     - Row ``filter_reset_end`` (bench ``blocks`` prints every phase edge at each corner). Fitting
       the edges in the model is done by ``aitra/fit.py`` from the detector bench.
   * - C4
     - The static phase bound leaves out the offset between the charge on C_P and vctrl, which the
       comparators can't see, and the transistor run doesn't test the worst point.
     - serious
     - The filter's offset is measured at each corner and held by row ``filter_offset``. The
       comparators' sampling kick on vctrl scales the loop gain rather than shifting it, and the
       vmid buffer's output resistance does the same; both are in the measured Kpd of the loop.
     - Row ``filter_offset``. A transistor run with the control line just inside each trip point
       is the loop bench's trip ramps, rows ``phase_at_trip_high`` and ``phase_at_trip_low``.
   * - C5
     - Entering power-down from lock can cut an output pulse short, because pd and the gate
       close the ring path in no fixed order.
     - moderate
     - The output buffer forces its ring side closed in power-down only at a low ring phase, and the
       sequencer closes the gate two reference cycles before pd reaches any block.
     - Bench ``outbuf``: pd and bypass toggled at four ring phases each, on alternate eighths of the
       ring period, so that the ring path's synchroniser sees all eight, counted by ``runt_count``. Logic bench
       case ``power_down_from_lock``: pd rises two reference cycles after gate_en falls.
   * - C6
     - When the reference stops, the lock flags and the gate, clocked by the reference, freeze at
       locked with the output open.
     - moderate
     - The watchdog sets loss_of_lock and clears lock and the gate request asynchronously, with the
       release synchronised to the reference. The rule is in the logic's description.
     - Logic bench case ``reference_stop``, which checks the outputs while the reference is still
       stopped.
   * - L1
     - The bands were centred too low for the slow corner. At ss and 125 °C the fastest band ran
       at 756 MHz at V_mid, the window left a 5.2% gap, and the loop settled 6.0 ns off with a
       -30.9 dBc spur. V_mid also fell from 1.498 to 1.406 V between -40 and 125 °C.
     - serious
     - Centring targets for the ring: code 0 at least 824 MHz at V_mid at the slowest corner and
       temperature, code 63 at most 582 MHz at the fastest, a range of at least 2.15 and a step of
       at most 2.0% among the bands in use.
     - Row ``window_coverage`` at every corner. Bench ``blocks`` prints ``osc_code0_vmid_min_mhz``,
       ``osc_code63_vmid_max_mhz``, ``osc_range_ratio`` and ``osc_step_in_use_max_pct``.
   * - L2
     - The loop gain sat under its floor (G of 7.6 to 11.2·10⁶/s against 8.3·10⁶/s for 2 MHz),
       and the bench multiplied one Kpd by Kv from all three temperatures.
     - serious
     - Kpd raised through Icp to about 17 mV/ns at tt and at least 14 mV/ns wherever a band is in
       use. G is the product of Kv and Kpd taken at the same temperature.
     - Bench ``blocks`` prints Kpd and G at each temperature. Rows ``bandwidth_low``,
       ``bandwidth_high`` and ``peaking`` from the model, and the project's row ``kpd_min``.
   * - L3
     - CI took 83 minutes, and the ff loop ran past its limit in a DC operating point that
       ngspice could not settle.
     - serious
     - Every transistor deck starts from a supply ramp with uic and checks that its biases started.
       Pools are sized to the cores. The whole loop runs where it takes at most 30 minutes a
       corner, otherwise the two-run form.
     - Bench ``loop`` at every corner within its limit. CI prints its wall and CPU minutes. The
       sign-off run of 166c469 took 46 wall minutes and 289.5 CPU minutes, against the plan's 45
       and about 150 (832f5c7 took 84 and 534.9). After three recorded cuts the CI run of
       0eea81d took 22 wall and 143.4 CPU minutes on a new, faster machine, and ``ci_time`` left
       the pending list (Results, CI time).
   * - L4
     - The window comparators' trip error read 0.75 to 2.95 mV under mismatch against 1.5 mV,
       and 3 of 20 samples tripped outside the sweep and gave no figure.
     - serious
     - Every sample's trip points are searched, and a sample without a figure fails. The
       dominant mismatch is found by sample and fixed at its cause.
     - Row ``window_trip`` over 20 mismatch samples. Three cuts of the comparators are recorded
       among the design failures; the product keeps the second, and the row stays pending with
       its best figure. The figure also moves by about 0.6 mV with the path of the search, because
       the strobed latch does not always regenerate within its strobe and keeps its last decision.
   * - L5
     - Power-down current read 53.8 µA at ff and -40 °C against 6.4 µA at tt.
     - moderate
     - The conducting path is found block by block and fixed.
     - Bench ``modes`` at every corner, the project's row ``power_down_corners`` at ss and ff. The
       cause was the divider's dynamic nodes floating with the clock parked in power-down; they are
       now pinned while hold is high, and the logic holds the divider whenever pd is high.
   * - L6
     - While the filter was preset and the divider held, up stayed high and about 32 µA reached
       vmid, which rose 28 mV. The band search would calibrate above V_mid.
     - serious
     - No pump current reaches the preset nodes while preset. The divider's hold also clears the
       detector's flops, so up no longer stays high while the divider is held (see V2).
     - The detector bench's preset run, the project's row ``vmid_preset_move`` (at most 1 mV).
   * - V1
     - A settling run that made the whole vco behavioural left the regulator driving no pass
       device, so its pole and Icp's tracking of vreg were not the design's own.
     - serious
     - Only the ring is behavioural, with its supply current and capacitance fitted. The pass
       device and the vreg decoupling stay transistors.
     - The regulator bench compares vreg's step into the fitted load with the transistor ring at
       each corner, the project's row ``regulator_fitted_load``.
   * - V2
     - The tracker read the closing transient as drift. Closing 8 ns late with the search ended
       at code 0 set no_band_fits and loss_of_lock at the slowest corner.
     - serious
     - The preset and the divider hold are released on the same reference edge, and the tracker,
       no_band_fits and the loss rules are blanked for 16 cycles after every start.
     - Logic bench case ``closing_phase_slow``: closing phase at -18, -9, 0, 9 and 18 ns with the
       slow corner's parameters and the search ending at code 0. With the blanking removed the case
       still passes, because the tracker also waits for a gate of 64 ± 1, so no case tests the
       blanking alone. The transistor loop then showed that the detector kept the up set by the
       reference edges of the hold: at ff the first divided edge came 0.4 ns before the reference
       edge, the detector stayed a cycle ahead and the error ran to -7.1 ns. The hold now clears
       both flops. The loop bench's transistor deck, run alone at ff from the same start, then
       locked (spur -46.0 dBc), and so did the loop bench at every corner in the sign-off runs of
       832f5c7 and 166c469 (ff: static error -0.40 ns, spur -46.7 and -48.7 dBc).
   * - V3
     - The static bound closed only at the typical Kpd. The millivolt terms cost 0.24 ns at
       11.3 mV/ns, which gives 1.81 ns.
     - serious
     - Kpd at least 14 mV/ns wherever a band is in use and Δt_w = 1.30 ns, for a bound of 1.71 ns.
     - The project's row ``kpd_min`` (lowest over temperature, from the detector runs of bench
       ``blocks``). Bench ``model_pump`` refits the model's pump from a tt detector run, and the
       project's row ``model_bandwidth_pump`` holds its lowest bandwidth, so a pump slip shows in
       a model row.
   * - V4
     - The static-phase runs never put the control line at the trip points.
     - serious
     - The loop starts from the band that the model's cold start ends with, and the error is
       ramped slowly through each trip until hi or lo holds. The band-switch hit p is added.
     - The loop bench's trip ramps at every corner, printed as the project's rows
       ``phase_at_trip_high`` and ``phase_at_trip_low``. Each ramp moves the error 0.02 ns a
       reference cycle, about six times the drift of -40 to 125 °C in 100 µs. Two trip runs at tt
       with the same start, on 2026-12-21, read +1.33 and -1.32 ns at 0.0125 ns a cycle and +1.32
       and -1.37 ns at 0.02 ns a cycle. The ramps are aimed from the settling
       run's static error with this corner's measured Kv and Kpd, because at tt a ramp aimed from
       zero ended short of the hi trip. The ring's offset moves to each ramp's start over 12 cycles,
       since a jump rang past the trip, and a flag already high when the watch begins must fall
       before its rise counts.
   * - V5
     - Spur and power were taken over a record that held the injected correction, which alone
       reads -32.2 to -32.6 dBc.
     - serious
     - Spur and power come from ten or more Hann-windowed cycles after settling with no stimulus
       in the window.
     - The loop bench's window, and a pytest of the spur measurement on a record with a known
       correction and no ripple.
   * - S4
     - vreg floated in power-down. Its pull-down went out with a withdrawn regulator change, and
       the operating point at ss, 1.71 V and 125 °C gave vreg 0.44 V and ring nodes 0.34 V. The
       modes bench read the current 100 to 200 ns after a supply ramp and could not see it.
     - serious
     - The pull-down is back, 4 µm wide for the pass device's leakage at ff and 125 °C. The modes
       bench starts from the power-down operating point and reads the supply current and vreg over
       a whole reference cycle against the cycle before. A second operating point at 125 °C gives
       vreg and the leakage there.
     - Bench ``modes`` at every corner: rows ``power_down`` and ``power_down_corners`` read that
       way, and the project's rows ``power_down_vreg`` and ``power_down_vreg_hot`` at 20 mV. The
       leakage at 125 °C is printed as ``pd_current_hot_ua`` with no row, since the specification
       gives the power-down current at the typical corner.
   * - S3
     - An 80 ns stop of the reference during the band search left the sequencer in its trial for
       good, with lock low and loss_of_lock set, because the watchdog idled the gate engine that the
       trial waits on.
     - serious
     - On the watchdog a running trial returns to its settling step with its band and bit kept, a
       count returned while the reference is lost is dropped, and the settling step counts its
       cycles again from the reference's return.
     - Logic bench case ``search_reference_stop`` (N = 12 at -40 °C, three 80 ns stops of the
       model's own reference in the first trial: mid-gate, over the gate's last edge and while the
       count returns), which also fails on the earlier logic, and the pytest
       ``test_search_repeats_only_a_stopped_trial``.
   * - S7
     - The window-offset case moved both trips the same way, which shifts the window and keeps its
       width, so the hunting case of both trips inward never ran.
     - moderate
     - Both trips move 1.5 mV toward V_mid, with the slow corner's parameters, where s/G is largest.
     - Logic bench case ``window_narrowed_slow``: 27 to 125 °C, no reverse band step, 7 steps
       against a bound of 10.
   * - S8
     - Some logic bench checks compared the logic with itself. ``gate_follows_lock`` compared two
       names of one net, only the first lock was checked against the model's count, the model's
       reference never stopped, and the code-63 side of no_band_fits never ran.
     - moderate
     - ``gate_follows_lock`` is gone. Every lock rise is checked against the model's own divided
       count over the gate before it (64 ± 1) and quiet comparators over that gate. The model's
       reference stops in the reference-stop case. lock no longer reads the watchdog's
       metastable-side flag, since its clear now comes through a reset synchroniser.
     - Every case of the logic bench (15 cases, row ``logic_cases``), ``reference_stop`` and
       ``no_band_fits_fast`` (ends at code 63), ``no_band_fits`` (ends at code 0), and the pytests
       ``test_every_lock_rise_is_checked``, ``test_comparators_quiet_over_the_gate_before_lock`` and
       ``test_no_fit_ends_at_its_code``.
   * - S10
     - The measurements that set rows (``model_comparison``, ``loop_gains``, ``nearest_band``,
       ``band_gain``, ``reference_samples``, the worst-case picks over N and the jitter assembly)
       had no tests, and one test passed the path that it claimed to default.
     - moderate
     - Known-answer tests with a factor of 2 and a reversed sign, unequal values in both orders and
       garbled input. They found six measurements that returned NaN, a wrong value or a wrong code
       in place of failing, and each now fails.
     - ``tests/test_aitra_bench.py``, and the new cases in ``tests/test_model_runs.py``,
       ``tests/test_model_fit.py``, ``tests/test_model.py`` and ``tests/test_jitter.py``. The test of
       the default parameter file now leaves the path out. A loop 15% off in G passes the 20%
       agreement, which is kept as the expected failure ``model_gain_fit_case`` until the fitted-G
       row exists.
   * - S11
     - The jitter estimate left out the comparators' kT/C on vctrl, used a default regulator pole
       and update time in its shaping loop, and took the pump's on-time without the static error.
     - minor
     - The comparators' sampled noise is added analytically, the shaping loop takes the fitted
       regulator pole and update time, and the pump pulse is the reset overlap plus the model's
       static error at the band in use.
     - Row ``jitter``. ``make jitter`` at tt on the committed parameter set gave 10.50 ps (comparators
       1.33 ps), against 10.6 ps before, and pytests of the kT/C term and of the assembly in
       ``tests/test_jitter.py``.
   * - S5
     - The window comparator's latch evaluates only during its strobe and is pulled to vss as it
       closes, so a slow decision leaves the SR latch as it was. The latch pair's offset over the
       chain's gain sets the trip spread (0.40 to 2.14 mV over 20 samples).
     - serious
     - Taken in aa7d85d as the row's fourth attempt: a StrongARM latch reset while the chains
       auto-zero and regenerating from the falling edge, behind a differential preamp with output
       offset storage (gain near 8), into a NOR hold latch.
     - Row ``window_trip`` over 20 mismatch samples: 0.27 to 2.66 mV over 19 samples and sample 16
       not switching (CI run of 26527a4), pending with its four recorded attempts; most of the
       spread is the auto-zeroed chains' own mismatch.
   * - S6
     - The lo chain's C_off stepped to w2 at the start of its compare phase while its C_in sat on
       vctrl, which lifted vctrl by 1.5 to 1.8 mV in the compare phase and put a 50 MHz tone of 1.1
       to 1.6 mV on it, most of it following w2. The detector bench loaded vctrl with MOS capacitors
       and fed vmid from an ideal source, and the window bench drove vctrl through 200 Ω.
     - moderate
     - Both chains take vctrl in their auto-zero, while the slave phase ties vctrl to C_M, and vmid
       while they compare. The lo chain's C_off steps down from w2 to vss (2% larger, so the two
       half-windows agree), so both steps land on the buffered vmid. The detector's transfer deck
       instantiates the window block, whose buffer makes vmid and whose chains load vctrl, and the
       window bench holds vctrl on a capacitor of C_S's size. With the real loads the filter's own
       offset showed as -1.9 to -2.3 mV where the comparators hold vctrl, and the reset switch's
       dummy was resized to centre it.
     - Kick run of the window bench (``python3 benches/window.py kick``): mean offset of vctrl 0.19,
       0.51 and -0.44 mV at tt, ss and ff against 1.69, 1.52 and 1.77 mV, the part following w2
       -0.17, -0.28 and +0.07 mV against 1.23, 0.99 and 2.01 mV. The remaining switch charge is
       pending as ``window_kick`` after seven recorded cuts. Row ``filter_offset`` with the real
       loads at every corner.
   * - S9
     - The window bench and the ring's window coverage used pump figures typed in from an earlier
       run, so a slip that doubled the pump's window copy moved no row.
     - moderate
     - The blocks bench passes this run's measured window current and Kpd to the window
       measurement and to the window coverage. The stand-alone window bench measures the window
       current from the charge pump at its corner.
     - Rows ``window_coverage`` and ``window_half`` from this run's pump, and the pytest
       ``test_window_current_comes_from_the_pump`` (a doubled copy doubles the current that the
       window bench works from).
   * - S12
     - The half-window in detector time was not printed, and the model note contradicted the
       results (no lock at N = 16 at ss, 2912 ramp faults).
     - minor
     - The blocks bench prints ``window_half_ns`` at every corner, and at -40, 27 and 125 °C. The
       model note's results are written from the sign-off run.
     - Row ``window_half``, and the results of the model note.
   * - P5
     - The trips lay at 0.76 to 1.16 windows over the corners. The half-window in detector time
       read 1.34, 1.42 and 1.16 ns at tt, ss and ff from the trip ramps, against 1.30 ns ± 5%.
     - serious
     - The spread of Kpd per µA of pump current over the corners follows the MIM corner, which C_w
       tracks. With the window block's real vmid the spread came from the charge that the V_mid
       buffer had not returned when the reset ends, which stays on vp and raises Kpd by an amount
       that moves with the buffer's speed. The V_mid reservoir (XCM in the window block) went from 3.6 to 10.8 pF, so the reset's step on vmid
       is a third as large. Kpd of vctrl - vmid is read with vmid where the comparators hold vctrl,
       not over their compare phase, which had put the row 3 to 5% under the loop's own trips, and
       C_w went to 18.7 µm to centre the window. The trip figure adds the
       window_trip limit over Kpd: +1.621 / -1.739, +1.757 / -1.838 and +1.525 / -1.661 ns at tt,
       ss and ff from the trip decks (loop bench by hand on d689f8c). The ss lo row misses and is
       pending: the loop's trips lie about 5% wider in detector time than the row below predicts.
     - The project's row ``window_half`` (1.235 to 1.365 ns) at every corner from the blocks bench:
       trips of the window bench over Kpd of vctrl - vmid, 1.264, 1.337 and 1.242 ns at tt, ss and
       ff in the CI run of 430165f, and the rows ``phase_at_trip_high`` and ``phase_at_trip_low``
       there at +1.557 / -1.678, +1.692 / -1.776 and +1.458 / -1.593 ns.
   * - S1
     - Spur and trip figures were read while the window reference w2 still charged (about 1.4 µs
       from empty on its 8 pF hold), and the comparators' kick on vctrl followed w2.
     - serious
     - Every loop deck holds w2 with a bench servo at its balance with the present window current.
       The whole deck starts the servo once the pump's bias is up, lets w2 go one cycle before the
       measuring window and settles 24 cycles; the trip decks keep the servo on through their ramps.
       With w2 held the trips' centre moved from 0.22 to 0.06 ns below zero at tt. Since the
       comparator repair the spur does not follow w2. It is set by the pump's off currents, steered
       into vreg, and by the comparators' auto-zero release on vctrl. A steering node of the pump's
       own is not taken yet.
     - Bench ``loop`` at every corner: the whole deck prints ``w2_move_pct`` and
       ``w2_release_gap_pct`` and fails a window where w2's one-period means move over 0.5%; the trip
       decks check a settled stretch before each ramp. By hand on d689f8c w2 moved 0.031, 0.064 and
       0.088% over the window at tt, ss and ff. At tt with w2 held through the window at its full and
       half level the spur read -40.6 and -39.5 dBc and vctrl's 50 MHz tone 0.56 and 0.57 mV (whole
       decks by hand, 64 points a cycle). The spur's cause is in the failure notes.
   * - S2
     - The transistor run could show neither lock, nor the model agreement, nor the static phase:
       the correction test read the move itself, the drift was left out of lock, and the agreement
       and static phase came from the settling run.
     - serious
     - The whole transistor loop runs at every corner: a start error of 1 ns or more settles,
       ten Hann-windowed cycles give spur, power and static phase, and a 1 ns step gives the
       response. Lock is a right ring count over the window, a drift under 20 ps and a step error
       that shrinks with the step's sign over its first three cycles and ends under a fifth. The
       model's step at the same corner, fitted from this run's block decks, is compared with the
       transistor step. The two-run form is gone.
     - Rows ``lock_typical``, ``lock_corners``, ``static_phase``, ``reference_spur``, ``power`` and
       ``model_agreement`` from the whole deck. Pytests: 2×, 0.5× G and a reversed sign fail the
       agreement, an open loop drifting toward zero and a reversed correction fail the lock test,
       short and NaN records fail.
   * - S13
     - CI could not land on a 2-core machine: 328 CPU minutes on a clean clone.
     - serious
     - The loop decks start settled from presets, the trip ramps run ±0.3 ns around each trip on
       the settling form, and the block benches were cut toward their targets.
     - ``.ci/run`` prints its wall and CPU minutes and the results note gives them with the split
       by bench (Results, CI time). The CI run of 430165f took 21 wall and 138.1 CPU minutes on 8
       cores.
   * - P1
     - Initial conditions above 1 V are lost in the supply ramp, a block deck's w2 is not the
       loop's, and a held vmid would hide a dead bias core.
     - serious
     - Presets go through the IP's own preset and hold (band forced, n = 16, gate open, filter at
       V_mid), w2 through the servo on the present window current, and the start check reads the
       window block's bias core (na, np).
     - The whole and trip decks print ``start_na`` and ``start_np`` and fail a dead core; the
       whole deck prints w2's gap at release.
   * - P2
     - A 0.5% move read instant by instant fails every settled run and, read loosely, passes the
       unsettled one.
     - serious
     - Moves are ranges of one-period means over the window: vmid within 0.2 mV, w2 within 0.5%,
       and the detector error within 20 ps.
     - ``aitra.loop.settled_moves`` and ``unsettled``, with pytests on a record whose vmid dips 8 mV
       each cycle (passes) and on ramps of vmid, w2 and the phase (each fails alone).
   * - P3
     - A 20% agreement on the step passes a loop from 0.75 to 1.3 times G.
     - serious
     - G is fitted to the transistor step with the model's own matrices after removing the drift
       fitted on the window before the step, and held within 10% of the model's G.
     - The project's row ``model_gain_fit``: 1.3, 4.4 and 4.3% at tt, ss and ff by hand on
       d689f8c. Pytests: 0.85× and 1.15× G fail it with 3 ps a cycle of drift, 1.0× passes, and a
       short, NaN or flat record raises.
   * - P4
     - The CPU estimate of the whole loop was too low.
     - serious
     - The whole deck is 63 reference cycles from presets; the trip ramps run ±0.3 ns around each
       trip. By hand on d689f8c under load the whole deck took 6.8 to 8.6 CPU minutes a corner and
       the two trip decks 10.3 to 10.7.
     - CI's printed CPU minutes: 143.4 in the CI run of 0eea81d (Results, CI time).
   * - T1
     - The window comparators kept their last decision at ss, 1.71 V, -40 °C: the trip check of the
       crossings run never switched.
     - serious
     - A differential preamp with output offset storage to vdd between the signal and dummy chains,
       and a StrongARM latch reset while the chains auto-zero and regenerating from the falling
       reference edge into a NOR hold latch. The trip deck holds its time step to 20 ps over the
       decisions, since longer steps flipped the latch's sign (see the design failures).
     - The project's row ``window_cold``, the window bench's trip search alone at ss with
       ``at = {temp = -40}``: 0.564 mV against 1.5 mV (signoff sim on 9c65f59). ``make crossings``
       on 6dce600 (circuits of aa7d85d, drawn ring extracted) passed all 60 checks at the four
       crossings, the ss_cold trip at 0.548 mV, and on f73e06f (band drivers, V_mid filter) again
       all 60, the ss_cold trip at 0.546 mV (Crossings, Results).
   * - T2
     - The spur is read only at the preset band, near the centre of the window.
     - moderate
     - Each trip deck, once its flag has held, steps its ring back about 0.1 ns inside the trip,
       settles 12 cycles and reads the spur over 10 settled cycles with the whole loop's measure;
       the project's row ``spur_at_trips`` takes the worse side. ``make loop-edge`` runs the whole
       transistor loop one band off the preset on each side.
     - Row ``spur_at_trips`` in the CI run of 7c61b42: -37.4, -34.3 and -38.0 dBc at tt, ss and ff
       (the lo side each time; -37.4, -34.3 and -38.3 with 20 settling cycles in the run of
       26527a4). ``make loop-edge`` at tt on 26527a4: -54.5 dBc at +0.947 ns and
       -38.8 dBc at -0.743 ns, within 1.9 and 0.7 dB of the line through the trip decks' readings.
       Pytests of the step back, the stretch, the clock rebuilt from the ring's phase and a known
       phase modulation.
   * - T5
     - window_kick is a measured figure under a key meant for parts not built.
     - minor
     - The project's row ``window_kick`` with the 0.1 mV aim, read by the window bench's kick run at
       every corner, which fails while the line's offset still moves.
     - The row reads 0.340, 0.164 and 0.795 mV at tt, ss and ff (CI runs of 26527a4 and 7c61b42) and stays
       pending as ``aitra:spec:window_kick`` with its attempts.
   * - T3
     - Several held rows stand on thin margins: the ss lo trip, window_half at ff and the peaking.
     - moderate
     - A driver for each band bit inside the ring, whose turn-off lags its turn-on, so that the
       capacitors that connect take part of their charge from those that leave; C_w at 18.56 µm,
       which widens the half-window by 1.2 to 1.5%.
     - CI run of 5f49845: band-switch hit 0.038, 0.046 and 0.025 ns at tt, ss and ff (0.204, 0.255
       and 0.163 in the CI run of 0eea81d), trips within 1.33 to 1.55 ns against 1.8 (ss lo
       -1.553 ns), window_half 1.326, 1.312 and 1.269 ns in its band of 1.235 to 1.365, peaking
       1.364 dB at tt against 1.5. Each row's margin stands in the results note of every CI run.
   * - T4
     - The README's main command failed on a fresh clone: no target built the extraction.
     - moderate
     - Every bench target of the Makefile depends on the model's OSDI files and on the merged
       extraction, which depends on the GDS, which depends on the layout script. Every ngspice
       run prints its start, its end with its CPU seconds, and about once a minute the simulated
       time of a long transient, on standard error.
     - ``make loop`` from a fresh clone with an empty HOME (Results, Hand runs of the loop bench).
   * - T6
     - The bench scripts import each other in a tower.
     - moderate
     - aitra/ holds the measurements and the standard runs, a module a block, and benches/ holds
       the decks and thin runners that import aitra only; nothing is loaded by name.
     - tests/test_house.py parses every import of aitra/ and benches/ and holds the rules. The
       sign-off table of the moved code, run with the kept runs of the CI run of c84d14b for the
       decks that did not change and the trip, band-switch and fitted-load decks run again, equals
       that of the CI run to its printed digits, as do the 970 figure lines of the benches' logs.
   * - T7
     - The layout's picture printed its band and supply labels over each other, and the layout
       script opened with a floorplan summary.
     - minor
     - Each trunk's pin and label sit at a height of their own up the trunk; the floorplan stays
       in the results note's Ring layout section alone.
     - The picture doc/img/vco_layout.png from ``make layout-image``; the layout fault's patch
       regenerated against the script.
