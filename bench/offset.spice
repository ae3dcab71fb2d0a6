* Atarail core as a unity-gain buffer at 10 mA

.include $ROOT/build/netlist/atarail_bias.spice
.include $ROOT/build/netlist/atarail_bleed.spice

* Supply and reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

* Core with its bias, output straight back to fb, pd tied low
Xbias vdd 0 ib_ea ib_bleed vcasc 0 vdd 0 0 0 atarail_bias
Xcore vdd 0 vref vout gate vcasc vout ib_ea 0 vdd atarail_core
Xbleed vout 0 ib_bleed atarail_bleed

* Load block
Iload vout 0 10m
Resr vout load_cap 1
Cload load_cap 0 200p

.control
op
let vout = v(vout)
let vref = v(vref)
let ib_ea = @m.xbias.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
print vout vref ib_ea > op.txt
.endc
.end
