* Atarail charge-pump core: error amplifier, pass cell and gate capacitor

.subckt atarail_core_cp vdd vss vref fb gate vcasc vout ib pd pd_b

* Amplifier
* the main output's cell, run from its own 2.5 uA
Xea vdd vss vref fb gate ib atarail_ea

* Pass cell, its head switch and its held gate
* The cascode's gate is the main core's vcasc, whose filter and precharge sit
* on the main switched rail.
Xpass vdd vcasc gate vout vss pd pd_b atarail_pass_cp
Xcgate gate vss atarail_cgate_cp

.ends atarail_core_cp
