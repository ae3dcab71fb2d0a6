* atarail_bias start-up from a supply ramp, with its real loads

* The loads are the schematics of the core's blocks, since the drawn core
* comes as one flat cell.
.include $ROOT/build/netlist/atarail_ea.spice
.include $ROOT/build/netlist/atarail_cgate.spice
.include $ROOT/build/netlist/atarail_cbias.spice
.include $ROOT/build/netlist/atarail_cgate_cp.spice

* supply ramp through 1 ohm
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 1

xdut vdd 0 ib_ea ib_bleed ib_casc pd pd_b ib_ea_cp ib_bleed_cp ib_casc_cp atarail_bias

* enable with en high from the start, so pd follows the ramp low
xenable vdd dvdd 0 en pd pd_b atarail_enable
vlogic dvdd 0 {dvdd}
venable enable_drive 0 pwl(0 0 1n {dvdd})
renable enable_drive en 1k

* error amplifier, inputs at vref through 10 kohm
xea vdd 0 inp inn gate ib_ea atarail_ea
vref ref 0 {vref}
rinp ref inp 10k
rinn ref inn 10k
xcgate gate 0 atarail_cgate

* the charge pump's amplifier on the same reference
xea_cp vdd 0 inp_cp inn_cp gate_cp ib_ea_cp atarail_ea
rinp_cp ref inp_cp 10k
rinn_cp ref inn_cp 10k
xcgate_cp gate_cp 0 atarail_cgate_cp

* bleed with its output held at 1.8 V
xbleed held 0 ib_bleed atarail_bleed
vheld held_source 0 1.8
rheld held_source held 1
xbleed_cp held_cp 0 ib_bleed_cp atarail_bleed
rheld_cp held_source held_cp 1

* cascode bias filters
xcbias vdd ib_casc 0 atarail_cbias
xcbias_cp vdd ib_casc_cp 0 atarail_cbias

.save v(vdd)
.save @m.xdut.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]

* steps of at most 20 ns on the 10 us ramp and 50 ns on the 1 ms ramp (about 20k points)
.csparam ramp_end={ramp}
.tran 1n {ramp + 20u} 0 {min(ramp / 500, 50n)}

.control
set wr_singlescale
set wr_vecnames
run
let ib_ea = abs(@m.xdut.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_startup = abs(@m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id])
wrdata tran.txt ib_ea i_startup
print ramp_end > ramp.txt
.endc
.end
