* Atarail top level: capless 1.8 V regulator

* Every block with the feedback node brought out on two ports, so the loop
* bench can break the loop at fb without a probe inside the product.
.subckt atarail_split vdd vss dvdd en vref vout fb_divider fb_amplifier

* Enable and level shifter
Xenable vdd_bias dvdd vss en pd pd_b atarail_enable

* Current reference
Xbias vdd_bias vss ib_ea ib_bleed vcasc pd pd_b atarail_bias

* Core: amplifier, pass cell with head switch, gate capacitor and vcasc filter
Xcore vdd_core vss vref fb_amplifier gate vcasc vout_core ib_ea pd pd_b atarail_core

* Feedback divider and bleed
Xfbdiv vout fb_divider vss atarail_fbdiv
Xbleed vout vss ib_bleed atarail_bleed

* Estimated wiring outside the drawn core
* The 10 mA path gets the core's own strap figures, which its capacitance-only
* extraction leaves out: 0.28 ohm from the vdd pin through the head switch's
* plates to the cascode drains (hand figure) and 0.31 ohm from the follower
* sources to the vout pin (trial RC extraction). The divider senses at the
* output pin.
Rvdd_strap vdd vdd_core 0.28
Rvdd_bias vdd vdd_bias 2
Rvout_strap vout_core vout 0.31
Cvout_route vout vss 0.3p
Cvdd_route vdd vss 0.5p
Cfb_route fb_divider vss 20f
Cib_ea_route ib_ea vss 15f
Cib_bleed_route ib_bleed vss 15f
Cvref_route vref vss 15f
Cvcasc_route vcasc vss 30f
Cpd_route pd vss 30f
Cpd_b_route pd_b vss 15f
Cen_route en vss 15f

.ends atarail_split

.subckt atarail vdd vss dvdd en vref vout
Xregulator vdd vss dvdd en vref vout fb fb atarail_split
.ends atarail
