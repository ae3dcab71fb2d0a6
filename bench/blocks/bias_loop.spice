* atarail_bias loop gain by Tian's method, broken at MP1's gate

* the bias cell with MP1's gate brought out as pb_gate, made by make crossings
.include $ROOT/build/netlist/atarail_bias_open.spice

* supply through 1 ohm
vsup supply 0 {vdd}
rsup supply vdd 1

* beta-multiplier loop opened between pb and MP1's gate
xdut vdd 0 ib_ea ib_bleed ib_casc 0 vdd 0 0 0 pb_return pb_forward atarail_bias_open
vbreak pb_forward pb_return dc 0 ac 1
iinject 0 pb_return dc 0 ac 0

* real loads: amplifier with both inputs at vref, bleed held at 1.8 V, cascode filter
xea vdd 0 inp inn gate ib_ea atarail_ea
vref ref 0 {vref}
rinp ref inp 10k
rinn ref inn 10k
xcgate gate 0 atarail_cgate
xbleed held 0 ib_bleed atarail_bleed
vheld held_source 0 1.8
rheld held_source held 1
xcbias vdd ib_casc 0 atarail_cbias

.control
set wr_singlescale
set wr_vecnames
op
let ib_ea = @m.xdut.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
print ib_ea > op.txt

* voltage injection, then current injection
ac dec 40 1 1g
let pb_return = v(pb_return)
let pb_forward = v(pb_forward)
wrdata ac_voltage.txt pb_return pb_forward
alter vbreak acmag = 0
alter iinject acmag = 1
ac dec 40 1 1g
let i_break = i(vbreak)
wrdata ac_current.txt i_break
.endc
.end
