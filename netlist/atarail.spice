* Atarail top level: capless 1.8 V regulator with a second output for the charge pump

.include $ROOT/netlist/atarail_core_cp.spice

* Every block with each output's feedback node brought out on two ports, so
* the loop benches can break either loop without a probe inside the product.
.subckt atarail_split vdd vss dvdd en vref vout vcp fb_divider fb_amplifier fb_cp_divider fb_cp_amplifier

* Enable and level shifter
Xenable vdd_bias dvdd vss en pd pd_b atarail_enable

* Current reference
Xbias vdd_bias vss ib_ea ib_bleed vcasc pd pd_b ib_ea_cp ib_bleed_cp vcasc_cp atarail_bias

* Core: amplifier, pass cell with head switch, gate capacitor and vcasc filter
Xcore vdd_core vss vref fb_amplifier gate vcasc vout_core ib_ea pd pd_b atarail_core

* Feedback divider and bleed
Xfbdiv vout fb_divider vss atarail_fbdiv
Xbleed vout vss ib_bleed atarail_bleed

* Charge-pump output
* Its own amplifier, pass cell, gate capacitor and vcasc filter
Xcore_cp vdd_core_cp vss vref fb_cp_amplifier gate_cp vcasc_cp vcp_core ib_ea_cp pd pd_b atarail_core_cp
Xfbdiv_cp vcp fb_cp_divider vss atarail_fbdiv
Xbleed_cp vcp vss ib_bleed_cp atarail_bleed

* Reference filter
* A main load step kicks vref through the main input pair, and the charge
* pump's amplifier would integrate the kick into vcp.
Xcref vref vss atarail_cref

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

* Estimated wiring of the charge-pump output, which is not drawn yet
* Its 2 mA straps are a quarter of the main ones in width, so four times the
* resistance.
Rvdd_strap_cp vdd vdd_core_cp 1.1
Rvcp_strap vcp_core vcp 1.2
Cvcp_route vcp vss 0.3p
Cfb_cp_route fb_cp_divider vss 20f
Cgate_cp_route gate_cp vss 50f
Cgate_cp_vdd gate_cp vdd 10f
Cib_ea_cp_route ib_ea_cp vss 15f
Cib_bleed_cp_route ib_bleed_cp vss 15f
Cvcasc_cp_route vcasc_cp vss 30f
Cvcasc_cp_vdd vcasc_cp vdd 5f
Cvref_cp_route vref vss 30f

.ends atarail_split

.subckt atarail vdd vss dvdd en vref vout vcp
Xregulator vdd vss dvdd en vref vout vcp fb fb fb_cp fb_cp atarail_split
.ends atarail
