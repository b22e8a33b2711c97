# Logic

The logic is synthesizable SystemVerilog in `rtl/`. Almost all of it is clocked by `ref_on`, the
reference buffer's output that power-down never stops, so the register port, the sequencer and the
bypass bit work from reset with power_down set. The divided clock `div` clocks a small part of its
own (`aitra_divided`): the gated counter for the band search and the lock detector, and the
reference watchdog. The divided clock reaches about 100 MHz during the search at ff and −40 °C, so
that domain is timed at 110 MHz.

| file | contents |
|---|---|
| `aitra_logic.sv` | registers, sequencer, gate engine, lock detector, tracker, flags |
| `aitra_divided.sv` | gated counter and watchdog in the divided-clock domain |
| `aitra_sync.sv`, `aitra_reset_sync.sv` | two-flop synchroniser and reset synchroniser |
| `aitra_logic_cosim.sv` | flat-vector wrapper for d_cosim |
| `aitra_logic.f` | source list, in compile order, for every tool |

## Crossings

- The gate request crosses into the divided domain through a two-flop synchroniser. Both of its
  edges see the same delay, so the counted window is 64 reference cycles within one count.
- The count returns by a toggle handshake. The divided side holds the count and flips a toggle
  when the gate closes, and the reference side reads the count when the synchronised toggle
  moves. With no divided clock, the count is taken as 0 after 16 reference cycles.
- `hi` and `lo` each pass a two-flop synchroniser before the tracker and the lock detector see them.
- The watchdog reads a 3-bit Johnson count of reference edges through three synchronisers. One bit
  moves per edge, so every sampled word is a real count. A single toggle would alias whenever two
  reference edges fall between divided edges. The Johnson count tells a running reference from a
  stopped one for divided clocks above 8.4 MHz.
- The watchdog comes back into the reference domain through a reset synchroniser, which the watchdog
  clears at once and which lets go on the second reference edge after the watchdog falls. Its output
  is lock's asynchronous clear. The sequencer reads the held clear through a further two-flop
  synchroniser, `lost_sync`, so a watchdog pulse that ends near a reference edge is still seen, and
  no flop reads the first stage of a synchroniser.
- Each domain has its own reset synchroniser on `rst_n`. Every flop is reset asynchronously, so
  all outputs are known during reset whether or not a clock runs.

## Registers

Writes are sampled on the rising edge of `ref_on`. Unlisted bits read 0 and are ignored.

| register | address | bits | reset |
|---|---|---|---|
| CTRL | 0 | 0 enable, 1 bypass, 2 power_down, 3 restart (write only, reads 0) | 0x04 |
| RATIO | 1 | 4:0 n | 16 |
| STATUS | 2 | 0 lock, 1 loss_of_lock, 2 no_band_fits, 3 bad_ratio, 7:4 state | 0x00 |
| BAND | 3 | 5:0 band in use (reads the forced band while forced), 6 force; writes set the forced band | 0x20 |

- A RATIO write outside 12 to 16 is refused. n keeps its value and bad_ratio is set. An accepted
  write clears bad_ratio and restarts the loop. Writing 1 to STATUS bit 3 also clears bad_ratio.
- loss_of_lock is sticky and is cleared by writing 1 to STATUS bit 1.
- no_band_fits is cleared when a new start-up begins.
- The force bit overrides the band at once and stops the tracker. It is meant for test, with the
  loop open or the gate closed.

## Sequencer

| state | code | pd | preset | hold | what happens |
|---|---|---|---|---|---|
| OFF | 0 | 1 | 1 | 1 | power_down set |
| IDLE | 1 | 0 | 1 | 1 | powered, enable clear |
| POWER | 2 | 0 | 1 | 1 | 50 cycles (1 µs) for bias and regulator; n loads |
| SETTLE | 3 | 0 | 1 | 0 | 4 cycles on the trial band, with the reference running |
| TRIAL | 4 | 0 | 1 | 0 | 64-cycle gate, then the count returns |
| CLOSE | 5 | 0 | 1 | 1 | 4 cycles with the final band and the divider held |
| ACQUIRE | 6 | 0 | 0 | 0 | loop closed, waiting for lock |
| LOCKED | 7 | 0 | 0 | 0 | lock and gate_en high |
| DRAIN | 8 | as before | as before | as before | 2 cycles with the gate closed before a commanded change |

- Start-up runs OFF or IDLE, POWER, six search trials, CLOSE, ACQUIRE and LOCKED. n loads only in
  OFF, IDLE and POWER, where the divider is held, and at least 49 cycles (over 900 ring cycles)
  pass between the load and the release.
- The band search is binary from the MSB, starting at code 32. A trial keeps its bit when the count
  is above 64, because the ring runs fast and a higher code adds capacitance. One trial takes 73
  reference cycles, so the six take 8.8 µs.
- The preset and the divider hold are released by the same reference edge, at the end of CLOSE.
- A reference stop that fires the watchdog during the search idles the gate engine, and a count that
  comes back while `lost_sync` is high is dropped, because its gate may span the gap. A trial that
  loses its count goes back to SETTLE with its band and bit kept. SETTLE counts its 4 cycles again
  from the edge at which `lost_sync` falls, so the divided domain sees the old gate close before the
  trial runs again. A stop too short for the watchdog only lengthens the gate by the gap.
- A commanded change is an accepted RATIO write, restart, or a change of enable or power_down while
  the loop is starting or running. It clears lock, and with it gate_en, at the write edge, without
  loss_of_lock. The sequencer then spends two cycles in DRAIN with every analog output unchanged,
  so the divider is held and the band moves only once the gate has been closed for two cycles.
  DRAIN leads to OFF, IDLE or POWER as the registers then say.
- Power-down entry is a commanded change, so gate_en falls at the write edge and pd rises exactly
  two reference cycles later.

## Lock, loss of lock and the tracker

- In ACQUIRE and LOCKED the gate engine runs back to back, one gate about every 70 cycles.
- Lock asserts after two consecutive gates with a count of 64 ± 1 and neither comparator set at
  the end of the gate. gate_en is the lock flop itself, so the ring path is open exactly while
  lock is high.
- loss_of_lock is set by two consecutive gates outside 64 ± 1, by the tracker at an end code, and
  by the watchdog. Either of the first two drops lock and returns the sequencer to ACQUIRE with the
  loop still closed.
- no_band_fits is set by the tracker at an end code, and by a gate whose count is short at code 0
  or long at code 63. The count rule is needed because a loop that slips cycles drives `hi` and
  `lo` in turn and gives the tracker no direction.
- The tracker acts only after a gate with its count in range. After 4 synchronised cycles outside
  the window it steps the band by one (`hi` means the ring is slow, so the code goes down). It then
  holds for 32 cycles. A step in the same direction waits for the hold to end, and a reverse step
  is refused for the whole hold, with its outside cycles not counted. A step never touches lock.
- The tracker, the lock detector and its loss and no_band_fits rules are blanked for 16 cycles
  after the loop closes (every start, restart and RATIO write) and after the reference returns.

## Watchdog

The watchdog counts divided cycles with no new reference edge. It arms at the first reference edge
that it sees after reset and fires after 4 divided cycles with none. It sees a stop only through
its synchronisers, so at a divided clock near 60 MHz an 80 ns stop fires it about 10 ns after the
reference has come back. Its output sets loss_of_lock and clears lock, and so gate_en,
asynchronously, because no reference edge may come to clock them. The clear is released on the
second reference edge after the watchdog falls, no earlier than `lost_sync` rises, and the state
can't reach LOCKED while `lost_sync` is high, so lock waits for two good gates. In ACQUIRE and
LOCKED the sequencer returns to ACQUIRE with the 16-cycle blanking, and during the search it runs
the stopped trial again. loss_of_lock stays set until it is cleared by a write.

## Bypass

The bypass bit is a plain register output clocked by `ref_on`. The output buffer's bypass path
takes the reference from `ref_on` as well, so bypass gives a clock from reset, during start-up and
after a failed calibration, whatever the sequencer does.

## Co-simulation wrapper

`aitra_logic_cosim` carries a timescale and has one input and one output vector, because d_cosim's
vlnggen reorders ports. The read port is not brought out. In an ngspice instance, both bracket lists
are given most significant bit first: `[in15 ... in0]` and `[out23 ... out0]`.

| bits | input | bits | output |
|---|---|---|---|
| in[0] | ref_clk (`ref_on`) | out[0] | pd |
| in[1] | div_clk | out[1] | preset |
| in[2] | rst_n | out[2] | hold |
| in[3] | hi | out[3] | bypass |
| in[4] | lo | out[4] | gate_en |
| in[5] | reg_write | out[9:5] | n[4:0] |
| in[7:6] | reg_addr | out[15:10] | band[5:0] |
| in[15:8] | reg_wdata | out[16] | lock |
| | | out[17] | loss_of_lock |
| | | out[18] | no_band_fits |
| | | out[19] | bad_ratio |
| | | out[23:20] | state[3:0] |

The image is built with `iverilog -g2012 -o aitra_logic_cosim.vvp $(cat rtl/aitra_logic.f)
rtl/aitra_logic_cosim.sv` and loaded with `.model logic d_cosim simulation="ivlng"
sim_args=["aitra_logic_cosim.vvp"]`.

## Checks

Lint and elaboration:

```
verilator --lint-only -Wall --top-module aitra_logic_cosim rtl/waivers.vlt -f rtl/aitra_logic.f rtl/aitra_logic_cosim.sv
yosys -p "read_slang -f rtl/aitra_logic.f rtl/aitra_logic_cosim.sv --top aitra_logic_cosim; hierarchy -check -top aitra_logic_cosim; proc; check -assert"
```

Verilator gives no warning with one waiver, for the read data that the wrapper leaves unconnected.

The reset test (`benches/reset.py` with `benches/reset_tb.sv`, Icarus) holds reset with the
reference stopped, releases it, then repeats with the reference running and stops it again. It
samples every output 70 times, with `hi` and `lo` unknown as they are while the analog side is
powered down, and prints `unknown_outputs`, the number of output ports that were ever x or z.

The logic bench (`benches/logic.py`, deck `benches/logic.sp`) runs the logic through d_cosim
around the phase-domain model, `aitra_model`, with the model's parameters for the run's corner.
The schedules and cases are in `tests/cases/logic_cases.toml`, and the runs go two at a time. The
model has no output buffer, so the gate is judged on gate_en and the bypass path on the bypass bit
with `ref_on` running. A reference stop stops the model's own reference, so its pump and filter
stop with the logic's clock and the loop runs open through the gap. The model's pump reads the
phase error within half a period, while a tri-state detector pairs edges over a whole one. For the
closing-phase run and the sequence run the deck moves the reference by one period when the model's
phase wraps after the loop closes, so errors of up to a period are pulled in as the detector would
pull them in. The model does not hold the down pulse that a tri-state detector keeps through a
stop, and the sequence run brings the reference back 8 ns early in its place.

Every rise of lock in a case's window is checked against the model's own divided clock: 64 ± 1
edges over the gate that the rise follows, taken as the 64 reference cycles that end five cycles
before it, and hi and lo low over that gate.

| case | run | what is checked |
|---|---|---|
| register_write_in_pd | sequence | n loads 13 with power_down set, a write of 20 is refused with bad_ratio, bypass asserts, pd stays high, `ref_on` runs |
| search_lock_n12 to n16 | sequence | six trials, each count within 2.5 of the model's ring at V_mid and its bit kept or cleared by it, preset and hold released on one edge, lock, no loss_of_lock or no_band_fits |
| ratio_write_locked | sequence | 16 to 12 while locked: gate closed within a cycle, divider held two cycles later, band still until then, n moves only under hold and at least 20 ns before its release, no loss_of_lock, lock again |
| restart_locked | sequence | as for the RATIO write, with n kept at 12 |
| reference_stop | sequence | the model's reference stopped for 400 ns at N = 12 and back 8 ns early: loss_of_lock set and gate_en and lock low before the reference returns, loss_of_lock sticky, lock again |
| power_down_from_lock | sequence | loss_of_lock cleared by writing 1, pd rises 2.00 ± 0.05 reference cycles after gate_en falls, no loss_of_lock |
| no_band_fits | no_band | every ring period 1.6 times the model's: the search ends at code 0, no_band_fits and loss_of_lock set, the gate never opens, bypass asserts with `ref_on` running |
| no_band_fits_fast | no_band_fast | every ring period 0.45 times the model's: as no_band_fits, with the search ending at code 63 |
| window_narrowed_slow | narrow | ss parameters, both trip points moved 1.5 mV toward V_mid (the window_trip limit), Kpd at the lowest of the model's three temperatures, 27 to 125 °C over 20 µs after lock: no reverse band step, no more band steps than the model's table asks for between the band at lock and the band nearest 800 MHz at 125 °C plus two, lock held, no loss_of_lock |
| search_reference_stop | search_gap | N = 12 at −40 °C, three starts, each with an 80 ns stop of the model's reference in the first trial (halfway through the gate, over its last edge, while its count returns): the watchdog fires by two cycles after the return, a trial whose gate the stop cut runs again on its band, six whole trials as in search_lock, lock, no no_band_fits |
| closing_phase_slow | closing | ss parameters with the ring scaled so that code 0 runs 0.5% slow of 800 MHz at V_mid, N = 16, reference shifted by −18, −9, 0, 9 and 18 ns at each closing: the search ends at code 0, lock, no no_band_fits or loss_of_lock |

The bench prints a line for every case, then `failures`, `cases` and `cpu_s`. A run that fails
fails all of its cases.

## Results

The logic bench and the reset test ran in the CI run of c84d14b (2026-12-23, 8 cores), with the
model's committed tt parameters (ss for the closing and narrowed-window runs), beside the other
benches. The lock times after enable and after a RATIO write are not printed by that bench; they come
from a hand run of `signoff sim signoff/aitra.toml logic` on 15da674 (2026-12-20), before a later
change to the RTL, and were not measured again.

| figure | value | run |
|---|---|---|
| reset test, unknown outputs | 0 of 16 ports over 70 samples | CI c84d14b |
| logic bench, failed cases | 0 of 15 | CI c84d14b |
| lock after enable, N = 13, tt | 13.0 µs | hand run, 15da674 |
| lock after a RATIO write or restart while locked, N = 12 to 16, tt | 13.0 to 14.4 µs | hand run, 15da674 |
| lock after a 400 ns reference stop that returns 8 ns early, N = 12 | 2.92 µs after the return | CI c84d14b |
| lock after an 80 ns reference stop in the first trial, N = 12, −40 °C | 10.62 to 12.06 µs after the stop | CI c84d14b |
| tracker steps in the narrowed-window ramp at ss, and their bound | 8 and 11, none reversed | CI c84d14b |
| logic bench CPU time (ngspice) | 176.8 s | CI c84d14b |

With the 16-cycle blanking removed on a copy, the closing-phase case still passes, because the
tracker waits for a gate in range and the loss rules act only on gate results. That case therefore
does not test the blanking on its own.

The fault `tests/faults/logic_search_compare.patch` makes the search keep a bit when the count is
below 64. Applied to a copy of this revision, it failed 14 of the 15 cases.
