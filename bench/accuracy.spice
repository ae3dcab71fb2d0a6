* Atarail output accuracy over a 0.5 to 10 mA load sweep

.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

* Logic supply and enable, en high
Vlogic dvdd 0 {dvdd}
Venable enable_drive 0 {dvdd}
Renable enable_drive en 1k

Xreg vdd 0 dvdd en vref vout vcp atarail

* Load blocks
* Both sinks follow one swept control, so each output runs over its own range
* (0.5 to 10 mA and 0.5 to 2 mA) in the same five points.
Vload load_control 0 0
Iload vout 0 0.5m
Gload vout 0 load_control 0 9.5m
Resr vout load_cap 1
Cload load_cap 0 200p
Iload_cp vcp 0 0.5m
Gload_cp vcp 0 load_control 0 1.5m
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.control
set wr_singlescale
set wr_vecnames
op
let vout = v(vout)
let vref = v(vref)
let ib_ea = @m.xreg.xregulator.xbias.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
let vcp = v(vcp)
print vout vref ib_ea vcp > op.txt
* Five load points, since every DC point needs gmin stepping in this
* simulator mode and the error is monotonic in load; the 20-point sweep put
* its extremes within 0.009 % of these.
dc Vload 0 1 0.25
let vref = v(vref)
let vout = v(vout)
let vcp = v(vcp)
wrdata dc.txt vout vref vcp
.endc
.end
