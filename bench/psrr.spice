* Atarail supply rejection at 10 mA

.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

* Logic supply and enable, en high
Vlogic dvdd 0 {dvdd}
Venable enable_drive 0 {dvdd}
Renable enable_drive en 1k

Xreg vdd 0 dvdd en vref vout atarail

* Load block
Iload vout 0 10m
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

ac dec 40 1k 100meg
let vout = v(vout)
let vdd = v(vdd)
wrdata ac.txt vout vdd
.endc
.end
