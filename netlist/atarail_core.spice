* Atarail core: error amplifier and native pass cell, the part that is drawn

.subckt atarail_core vdd vss vref fb gate vcasc vout ib

* Amplifier
* vref on inp and fb on inn, so a rising fb pulls the gate down
Xea vdd vss vref fb gate_ea ib atarail_ea

* Pass cell
Xpass vdd vcasc gate_pass vout vss atarail_pass

* Estimated wiring inside the core
* The gate strap runs the length of the pass array, about 300 um of metal 2.
Rgate_strap gate_ea gate_pass 2
Cgate_strap gate_pass vss 60f
Rgate_port gate_ea gate 0.5
Cfb_route fb vss 15f
Cvref_route vref vss 15f
Cib_route ib vss 10f

.ends atarail_core
