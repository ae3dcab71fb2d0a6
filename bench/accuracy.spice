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

Xreg vdd 0 dvdd en vref vout atarail

* Load block
Iload vout 0 0.5m
Resr vout load_cap 1
Cload load_cap 0 200p

.control
set wr_singlescale
set wr_vecnames
op
let vout = v(vout)
let vref = v(vref)
let ib_ea = @m.xreg.xregulator.xbias.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
print vout vref ib_ea > op.txt
* Five load points, since every DC point needs gmin stepping in this
* simulator mode and the error is monotonic in load; the 20-point sweep put
* its extremes within 0.009 % of these.
dc Iload 0.5m 10m 2.375m
let vref = v(vref)
let vout = v(vout)
wrdata dc.txt vout vref
.endc
.end
