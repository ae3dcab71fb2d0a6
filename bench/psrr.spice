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

Xreg vdd 0 dvdd en vref vout vcp atarail

* Load block
Iload vout 0 10m
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block at 2 mA
Iload_cp vcp 0 2m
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

ac dec 40 1k 100meg
let vout = v(vout)
let vdd = v(vdd)
let vcp = v(vcp)
wrdata ac.txt vout vdd vcp
.endc
.end
