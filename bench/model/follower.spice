* Loop model: the follower's current against its gate and output, through the core

* Supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Rvdd_strap vdd vdd_core 0.28
Rvdd_bias vdd vdd_bias 2

* Bias and core, the amplifier balanced at the light load's gate
* The charge pump's copies sink their current to vss, as its blocks would
Xbias vdd_bias 0 ib_ea ib_bleed vcasc 0 vdd_bias 0 0 0 atarail_bias
Cvcasc_route vcasc 0 30f
Xcore vdd_core 0 vref fb gate vcasc vout_core ib_ea 0 vdd_core atarail_core
Vreference vref 0 {vref}
Vfb fb 0 {fb_v}
* The gate is swept up and back at each output level, for the reason given
* in the core deck.
Vgate gate 0 pwl(0 {gate_v - 0.1} 10u {gate_full + 0.15} 20u {gate_v - 0.1})
Vout vout_core 0 {core_v}

* Sweep ends for the control section
* The grid spans the load step's gate and output swings with some room, and
* stops short of the tens of milliamps where the rail's own drop starts to tell.
.csparam out_low = {core_v - 0.25}
.csparam out_high = {core_v + 0.2}

.control
set wr_singlescale
set wr_vecnames
let level = out_low
while level < out_high + 1m
  alter Vout dc = $&level
  tran 100n 20u
  let gate = v(gate)
  let out = v(vout_core)
  let out_a = i(Vout)
  wrdata follower.txt gate out out_a
  set appendwrite
  unset wr_vecnames
  setplot const
  let level = level + 20m
end
.endc
.end
