* Atarail top level: capless 1.8 V regulator

* Every block with the feedback node brought out on two ports, so the loop
* bench can break the loop at fb without a probe inside the product.
.subckt atarail_split vdd vss vref vout fb_divider fb_amplifier

* Current reference
Xbias vdd_bias vss ib_ea ib_bleed vcasc atarail_bias

* Core: amplifier, pass cell, gate capacitor and vcasc filter
Xcore vdd_core vss vref fb_amplifier gate vcasc vout_core ib_ea atarail_core

* Feedback divider and bleed
Xfbdiv vout fb_divider vss atarail_fbdiv
Xbleed vout vss ib_bleed atarail_bleed

* Estimated wiring outside the drawn core
* The 10 mA path gets a strap resistance, and the divider senses at the output pin.
Rvdd_strap vdd vdd_core 0.15
Rvdd_bias vdd vdd_bias 2
Rvout_strap vout_core vout 0.15
Cvout_route vout vss 0.3p
Cvdd_route vdd vss 0.5p
Cfb_route fb_divider vss 20f
Cib_ea_route ib_ea vss 15f
Cib_bleed_route ib_bleed vss 15f
Cvref_route vref vss 15f
Cvcasc_route vcasc vss 30f

.ends atarail_split

.subckt atarail vdd vss vref vout
Xregulator vdd vss vref vout fb fb atarail_split
.ends atarail
