* Atarail core: error amplifier, native pass cell, gate capacitor and vcasc filter

.subckt atarail_core vdd vss vref fb gate vcasc vout ib

* Amplifier
* vref on inp and fb on inn, so a rising fb pulls the gate down
Xea vdd vss vref fb gate ib atarail_ea

* Pass cell and its held gate
Xpass vdd vcasc gate vout vss atarail_pass
Xcgate gate vss atarail_cgate

* Cascode gate filter
* The bias cell's ib_casc sinks the filter's current through the vcasc port.
Xcbias vdd vcasc vss atarail_cbias

.ends atarail_core
