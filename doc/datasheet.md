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
registers, as the Logic note describes.

## Performance

The measured figures, each with its limit and the run that made it, are in the Results section of
the README. All of them come from the schematic. The loop figures come from the transistor loop
run at each corner with preset codes, and the band figures from the block bench's ring sweep at
-40, 27 and 125 °C. Figures that the specification takes from the model (cold start, bandwidth,
peaking, jitter and the temperature ramp) are not given yet, because the model is not fitted.

| figure at tt (1.8 V, 27 °C, N = 16) | value | source |
|---|---|---|
| output frequency in lock | 800.0 MHz | schematic, loop bench |
| static phase error | -0.24 ns | schematic, loop bench |
| reference spur | -48.9 dBc | schematic, loop bench |
| supply power into 20 fF | 2.27 mW | schematic, loop bench |
| power-down current | 6.4 µA | schematic, modes bench |
| Kv at V_mid | 0.72 to 0.93 /V | schematic, blocks bench |
| Kpd | 12.1 mV/ns | schematic, blocks bench |
| V_mid | 1.419 V | schematic, blocks bench |
