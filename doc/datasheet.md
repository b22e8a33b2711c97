# Aitra datasheet

Aitra multiplies a 50 MHz reference by N = 12 to 16 and delivers 600 to 800 MHz into a 20 fF
load. It is a type-I loop with a master-slave sampling filter, a regulated three-stage LVT ring
with 64 capacitor bands, and logic that searches the band at start-up and tracks drift.

Every figure below names the run that made it and whether it comes from the schematic (first-cut
transistors with junction areas and estimated wire loads), the model, or an extracted layout. No
figure comes from an extracted layout yet, because the ring is not drawn.

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| temperature | -40 to 125 °C |
| reference | 50 MHz, from a 50 Ω source with 200 ps edges |
| ratio N | 12 to 16 |
| load on clk_out | 20 fF |
| process | SKY130 (sky130A), corners tt, ss and ff |

## Pins of aitra_pll

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref_in | input | reference clock |
| pd | input | power-down of the analog blocks (1 = down) |
| preset | input | holds every filter node at V_mid |
| hold | input | holds the divider and loads n |
| bypass | input | selects the reference path at clk_out |
| gate_en | input | opens the ring path of the output buffer |
| n4 to n0 | input | ratio N, binary |
| band5 to band0 | input | ring band, binary (1 adds capacitance) |
| clk_out | output | clock output |
| ref_on | output | buffered reference that pd never stops (clocks the logic) |
| hi, lo | output | window comparators: vctrl above or below the window |

In the finished IP the logic drives pd, preset, hold, bypass, gate_en, n and band from its
registers (see the logic's description in `doc/logic.md`).

## Performance

PERFORMANCE_TABLE
