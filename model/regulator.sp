.subckt regulator vdd vss pd vctrl vreg gate
Nota vdd vss pd vctrl vreg gate ota
.model ota regulator_ota gm={regulator_gm} cgate={regulator_cgate} gain={regulator_gain}
.ends regulator
