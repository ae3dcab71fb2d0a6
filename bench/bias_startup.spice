atarail_bias start-up from a supply ramp, with its real loads

* supply ramp through 1 ohm
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 1

xdut vdd 0 ib_ea ib_bleed ib_casc atarail_bias

* error amplifier, inputs at vref through 10 kohm
xea vdd 0 inp inn gate ib_ea atarail_ea
vref ref 0 {vref}
rinp ref inp 10k
rinn ref inn 10k
xcgate gate 0 atarail_cgate

* bleed with its output held at 1.8 V
xbleed held 0 ib_bleed atarail_bleed
vheld held_source 0 1.8
rheld held_source held 1

* cascode bias filter
xcbias vdd ib_casc 0 atarail_cbias

.save v(vdd)
.save @m.xdut.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]

* steps of at most 20 ns on the 10 us ramp and 50 ns on the 1 ms ramp (about 20k points)
.csparam ramp_end={ramp}
.tran 1n {ramp + 20u} 0 {min(ramp / 500, 50n)}

.control
run
let ib_ea = abs(@m.xdut.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id])
let nominal = 5e-6
let quarter = nominal / 4
let last = length(time) - 1
let final_ua = ib_ea[last] * 1e6
let startup_na = abs(@m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id][last]) * 1e9
echo "final_ib_ea_ua = $&final_ua"
echo "final_startup_na = $&startup_na"

* last point below a quarter of nominal, found on the vectors because a .meas
* that finds nothing voids the run before the reason can be printed
let below = ib_ea lt quarter
let index = vector(length(time))
let last_below = vecmax(below * index)
let cross_time = -1
if last_below < last
  let next = last_below + 1
  let i_below = ib_ea[last_below]
  let i_next = ib_ea[next]
  let t_below = time[last_below]
  let t_next = time[next]
  let cross_time = t_below + (quarter - i_below) * (t_next - t_below) / (i_next - i_below)
end

let healthy = 1
if final_ua < 2.5
  echo "bias_startup: no late_us, final ib_ea $&final_ua uA is below half of nominal"
  let healthy = 0
end
if final_ua > 10
  echo "bias_startup: no late_us, final ib_ea $&final_ua uA is above twice nominal"
  let healthy = 0
end
if startup_na > 50
  echo "bias_startup: no late_us, start-up branch still carries $&startup_na nA"
  let healthy = 0
end
if cross_time < 0
  echo "bias_startup: no late_us, ib_ea ends below a quarter of nominal"
  let healthy = 0
end

if healthy > 0
  let late = (cross_time - ramp_end) * 1e6
  if late < 0
    let late = 0
  end
  echo "late_us = $&late"
end
.endc
.end
