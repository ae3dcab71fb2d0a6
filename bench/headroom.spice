* Atarail headroom at 10 mA: the reference swept up until the output drops out

.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
* The reference ramps from 1.2 to 1.8 V over 240 us once the regulator has
* settled. A DC sweep needed gmin stepping at every point in this simulator
* mode and took minutes a run, and the loop follows 2.5 mV/us with a lag of
* a few millivolts, against the 0.5% that marks the dropout.
Vreference reference 0 pwl(0 {vref} 10u {vref} 250u 1.8)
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
tran 100n 250u 9u
let vref_sweep = v(vref)
let vout = v(vout)
let vcp = v(vcp)
wrdata sweep.txt vref_sweep vout vcp
.endc
.end
