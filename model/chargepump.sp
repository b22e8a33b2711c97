.subckt chargepump vdd vss pd preset ref vreg up dn vp iwin

* Icp is a parameter here. The transistor cell takes it from ref and vreg.
Npump vdd vss pd preset up dn vp iwin pump

.model pump charge_pump icp={chargepump_icp} window_share={chargepump_window_share}
.ends chargepump
