# Logic

The logic is synthesizable SystemVerilog clocked by the reference (`ref_on`, the reference buffer's
output that power-down never stops). A small part runs on the divided clock: the gated counter
and the watchdog. It is not built yet, and it stands in the pending list as `logic` with its
bench, reset test and flow. This note fixes the rules that it must keep.

## Registers

| register | address | fields |
|---|---|---|
| CTRL | 0 | enable, bypass, power_down (1 after reset), restart (self-clearing) |
| RATIO | 1 | n[4:0]; a write outside 12 to 16 is refused, keeps the old value and sets bad_ratio; an accepted write restarts the loop |
| STATUS | 2 | lock, loss_of_lock (sticky, cleared by writing 1), no_band_fits, bad_ratio, state |
| BAND | 3 | band in use; force bit and forced band for test |

## Sequences

- The register port and the sequencer run from `ref_on`, so a register write reaches the logic
  with power_down still set. Bypass also takes `ref_on`, so it gives a clock from reset.
- Start-up powers the bias, regulator and ring with the filter preset at V_mid and the divider held
  for at least 8 ring cycles while n loads, then runs the band search, closes the loop and waits
  for lock.
- The band search is binary from the most significant bit. A trial lets the ring settle for 4
  cycles and counts the divided clock in its own domain over a 64-cycle reference gate. The bit is
  kept when the count is above 64.
- Lock asserts after two consecutive gates with a count of 64 ± 1 and both comparators inside the
  window. loss_of_lock asserts after two consecutive gates outside 64 ± 1, when the window is left
  and no band fits, or when the watchdog fires.
- The tracker steps the band by one after 4 cycles outside the window, then holds for 32 cycles
  and refuses a reverse step during the hold. At code 0 or 63 it sets no_band_fits instead.

## Output gate and power-down

- The ring-path gate is open only while lock is high. It closes whenever lock falls, whatever the
  cause (loss_of_lock, a RATIO write, restart, enable low or power-down). A commanded change holds
  the divider and changes the band only after the gate has closed, so the band search never
  reaches clk_out.
- Power-down entry closes the gate first, waits two reference cycles, and only then asserts pd to
  the analog blocks. The output buffer also forces its ring side closed in power-down without
  cutting a pulse short (bench `outbuf` toggles pd at 16 ring phases), so the order protects the
  regulator as well as the output.
- The watchdog in the divided-clock domain sees no reference edge for 4 divided cycles and then
  sets loss_of_lock, clears lock and the gate request asynchronously. Their release is synchronised
  to the reference, because the reference-clocked flags cannot move while the reference is stopped.

## Bench cases the logic must carry

| case | what is checked |
|---|---|
| band search and lock at N = 12 to 16 | counts against the model's ring, lock flag, no loss_of_lock |
| calibration that can't succeed | no_band_fits and loss_of_lock set, gate closed, bypass still clocks |
| RATIO write while locked (16 to 12) | lock falls without loss_of_lock, gate closes before the divider is held, no clk_out edge until lock |
| restart while locked | as for a RATIO write |
| reference stopped while locked | loss_of_lock rises and the gate closes while the reference is still stopped |
| register write and bypass with power_down set | the write takes effect and bypass clocks, from reset |
| power-down from lock | gate closed two reference cycles before pd reaches the blocks |
| comparators offset to the trip row's limit | no band toggling |
