* Loop model: amplifier offset and divider ratio of one mismatch sample

* Supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Rvdd_strap vdd vdd_core 0.28
Rvdd_bias vdd vdd_bias 2

* Bias and core held at the light load, fb swept up and back round the reference
* The charge pump's copies sink their current to vss, as its blocks would
Xbias vdd_bias 0 ib_ea ib_bleed vcasc 0 vdd_bias 0 0 0 atarail_bias
Cvcasc_route vcasc 0 30f
Xcore vdd_core 0 vref fb gate vcasc vout_core ib_ea 0 vdd_core atarail_core
Vreference vref 0 {vref}
Vfb fb 0 pwl(0 {vref - 0.02} 10u {vref + 0.02} 20u {vref - 0.02})
Vgate gate 0 {gate_v}
Vout vout_core 0 {core_v}

* Divider on its own held output
Xfbdiv vout_divider fb_divider 0 atarail_fbdiv
Vout_divider vout_divider 0 {out_v}

.control
set wr_singlescale
set wr_vecnames
op
let beta = v(fb_divider) / v(vout_divider)
print beta > divider.txt
tran 50n 20u
let fb = v(fb)
let gate_a = i(Vgate)
wrdata amplifier.txt fb gate_a
.endc
.end
