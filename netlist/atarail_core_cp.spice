* Atarail charge-pump core: error amplifier, pass cell, gate capacitor and vcasc filter

.subckt atarail_core_cp vdd vss vref fb gate vcasc vout ib pd pd_b

* Amplifier
* the main output's cell, run from its own 2.5 uA
Xea vdd vss vref fb gate ib atarail_ea

* Pass cell, its head switch and its held gate
Xpass vdd vdd_sw vcasc gate vout vss pd pd_b atarail_pass_cp
Xcgate gate vss atarail_cgate_cp

* Cascode gate filter
* Its own, on its own switched rail: with a vcasc shared with the main output,
* a short on either output pulled vcasc down and the other output with it.
Xcbias vdd_sw vcasc vss atarail_cbias

.ends atarail_core_cp
