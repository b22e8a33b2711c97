# Phase-domain model

The model closes the Aitra loop in ngspice at the reference rate. Nothing in it toggles at the ring's frequency: the oscillator carries only the excess phase of the divided clock, in reference cycles, and XSPICE makes the divided edge where the whole divided phase crosses a cycle. The blocks are fitted per corner from the block benches, and the logic closes around the model through d_cosim.

## Top subcircuit

The top is `aitra_model` in model/aitra_model.sp. It needs the corner's parameter set (model/params_<corner>.sp) and the compiled Verilog-A modules of build/model/.

| pin | kind | meaning |
|---|---|---|
| temp | analog in | die temperature, 1 V per °C |
| shift | analog in | delay of the reference edge, 1 V per ns |
| pd, preset, hold, gate_en | digital in | from the logic; gate_en does not move the loop |
| n4 to n0 | digital in | divide ratio |
| band5 to band0 | digital in | band code |
| ref | digital out | 50 MHz reference, rising at whole periods from 20 ns |
| div | digital out | divided clock |
| hi, lo | digital out | window flags, decided 17 ns after the reference edge |
| vctrl, vreg | analog out | control line and ring supply |
| phase | analog out | excess phase of the divided clock, reference cycles |

The time error at the detector is e = −phase·T_ref − shift, positive when the divided edge is late.
