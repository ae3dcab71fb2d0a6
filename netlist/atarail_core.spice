* Atarail core: error amplifier, native pass cell, gate capacitor and vcasc filter

.subckt atarail_core vdd vss vref fb gate vcasc vout ib pd pd_b

* Amplifier
* vref on inp and fb on inn, so a rising fb pulls the gate down
Xea vdd vss vref fb gate ib atarail_ea

* Pass cell, its head switch and its held gate
Xpass vdd vdd_sw vcasc gate vout vss pd pd_b atarail_pass
Xcgate gate vss atarail_cgate

* Cascode gate filter
* The filter hangs from the switched rail, so vcasc sleeps at vss with pd high.
* The bias cell's ib_casc sinks the filter's current through the vcasc port.
Xcbias vdd_sw vcasc vss atarail_cbias

.ends atarail_core
