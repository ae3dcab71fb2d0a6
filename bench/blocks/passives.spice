* passives: cbias, fbdiv, cgate and bleed values

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* cbias resistor, vcasc held 0.45 V under the rail
xcbias vdd casc_r 0 atarail_cbias
vcasc casc_r 0 {vdd - 0.45}

* divider at 1.8 V
vout out_div 0 1.8
xdivider out_div fb 0 atarail_fbdiv

* gate and bias capacitors, driven by an AC current
igate 0 gate_c dc 0 ac 1
rgate gate_c 0 1g
xcgate gate_c 0 atarail_cgate
ibias 0 casc_c dc 0 ac 1
xcbias_c vdd casc_c 0 atarail_cbias

* bleed with 5 uA in, sink held at 1.8 V and at 1.5 and 2.1 V for the slope
ibleed vdd ib 5u
xbleed sink 0 ib atarail_bleed
vsink sink 0 1.8
ibleed_low vdd ib_low 5u
xbleed_low sink_low 0 ib_low atarail_bleed
vsink_low sink_low 0 1.5
ibleed_high vdd ib_high 5u
xbleed_high sink_high 0 ib_high atarail_bleed
vsink_high sink_high 0 2.1

.control
op
let r_cbias = (v(vdd) - v(casc_r)) / i(vcasc)
let r_div = v(out_div) / -i(vout)
let ratio = v(fb) / v(out_div)
let i_bleed = -i(vsink)
let r_cbias_kohm = r_cbias / 1e3
let r_div_kohm = r_div / 1e3
let i_bleed_ua = i_bleed * 1e6
let ib_v = v(ib)
echo "r_cbias_kohm = $&r_cbias_kohm"
echo "r_div_kohm = $&r_div_kohm"
echo "fb_ratio = $&ratio"
echo "i_bleed_ua = $&i_bleed_ua"
echo "bleed_ib_v = $&ib_v"
let bleed_slope = (i(vsink_low) - i(vsink_high)) / 0.6 * 1e6
echo "bleed_slope_ua_per_v = $&bleed_slope"

ac lin 1 1meg 1meg
let c_gate = imag(1 / v(gate_c)) / (2 * pi * 1e6)
let c_bias = imag(1 / v(casc_c)) / (2 * pi * 1e6)
let c_gate_pf = c_gate * 1e12
let c_bias_pf = c_bias * 1e12
echo "c_gate_pf = $&c_gate_pf"
echo "c_bias_pf = $&c_bias_pf"
.endc

.end
