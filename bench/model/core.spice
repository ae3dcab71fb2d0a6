* Loop model: the blocks held at one operating point of the regulator

.include $ROOT/netlist/atarail_core_cp.spice

* Supply
* The core's and the bias cell's rails each take their own ripple source, so
* the drain, gate and bias paths to the output can be told apart.
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vripple_core vdd vdd_core_feed dc 0 ac 0
Rvdd_strap vdd_core_feed vdd_core 0.28
Vripple_bias vdd vdd_bias_feed dc 0 ac 0
Rvdd_bias vdd_bias_feed vdd_bias 2
Rvdd_strap_cp vdd_core_feed vdd_core_cp 1.1

* Bias, with the amplifier's current sensed on its way to the core
Xbias vdd_bias 0 ib_ea ib_bleed vcasc 0 vdd_bias ib_ea_cp ib_bleed_cp vcasc_cp atarail_bias
Vib_sense ib_ea ib_core 0
Cvcasc_route vcasc 0 30f

* Core with its gate, output and feedback input held
Xcore vdd_core 0 vref fb gate vcasc vout_core ib_core 0 vdd_core atarail_core
Vreference vref 0 {vref}
* The feedback input is held for the AC runs, and swept up and back for the
* amplifier's table. The sweep is slow next to the amplifier's own poles, and
* the two directions are averaged, since the DC sweep needs gmin stepping at
* every point in this simulator mode.
Vfb fb 0 dc {fb_v} ac 0 pwl(0 {fb_v - 0.2} 20u {fb_v + 0.2} 40u {fb_v - 0.2})
Vgate gate 0 dc {gate_v} ac 0
Vout vout_core 0 dc {core_v} ac 0

* Divider and bleed, each on its own copy of the held output
Xfbdiv vout_divider fb_divider 0 atarail_fbdiv
Vout_divider vout_divider 0 {out_v}
Xbleed vout_bleed 0 ib_bleed atarail_bleed
Vout_bleed vout_bleed 0 {out_v}

* Charge-pump output, running in its own loop on the core's rail
* Its amplifier loads vref, so the ripple it puts there reaches the held
* nodes as it does in the regulator.
Xcore_cp vdd_core_cp 0 vref fb_cp gate_cp vcasc_cp vcp_core ib_ea_cp 0 vdd_core_cp atarail_core_cp
Rvcp_strap vcp_core vcp 1.2
Xfbdiv_cp vcp fb_cp 0 atarail_fbdiv
Xbleed_cp vcp 0 ib_bleed_cp atarail_bleed
Iload_cp vcp 0 {cp_load}
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

* Current the core gives its held gate, read by a noiseless sense
Hsense sense 0 Vgate 1


.control
set wr_singlescale
set wr_vecnames
op
let ib_ea_a = i(Vib_sense)
let beta = v(fb_divider) / v(vout_divider)
let divider_a = -i(Vout_divider)
let bleed_a = -i(Vout_bleed)
print ib_ea_a beta divider_a bleed_a > loads.txt

* amplifier output current against its feedback input
tran 100n 40u
let fb = v(fb)
let gate_a = i(Vgate)
wrdata amplifier.txt fb gate_a

* admittances: each held node driven in turn
alter Vfb acmag = 1
ac dec 20 10 1g
let gate_a = i(Vgate)
let out_a = i(Vout)
let fb_a = i(Vfb)
let ref_a = i(Vreference)
wrdata ac_fb.txt gate_a out_a fb_a ref_a
alter Vfb acmag = 0
alter Vgate acmag = 1
ac dec 20 10 1g
let gate_a = i(Vgate)
let out_a = i(Vout)
let fb_a = i(Vfb)
let ref_a = i(Vreference)
wrdata ac_gate.txt gate_a out_a fb_a ref_a
alter Vgate acmag = 0
alter Vout acmag = 1
ac dec 20 10 1g
let gate_a = i(Vgate)
let out_a = i(Vout)
let fb_a = i(Vfb)
let ref_a = i(Vreference)
wrdata ac_out.txt gate_a out_a fb_a ref_a
alter Vout acmag = 0
alter Vripple_core acmag = 1
ac dec 20 10 1g
let gate_a = i(Vgate)
let out_a = i(Vout)
let fb_a = i(Vfb)
let ref_a = i(Vreference)
wrdata ac_core_supply.txt gate_a out_a fb_a ref_a
alter Vripple_core acmag = 0
alter Vripple_bias acmag = 1
ac dec 20 10 1g
let gate_a = i(Vgate)
let out_a = i(Vout)
let fb_a = i(Vfb)
let ref_a = i(Vreference)
wrdata ac_bias_supply.txt gate_a out_a fb_a ref_a
alter Vripple_bias acmag = 0

* amplifier noise referred to its feedback input
alter Vfb acmag = 1
noise v(sense) Vfb dec 20 10 1g
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
