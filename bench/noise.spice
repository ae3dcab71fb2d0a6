* Atarail output noise, reference excluded

.include $ROOT/netlist/atarail.spice

* Supply and reference
* The reference resistor is made noiseless, because the reference is excluded.
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreference reference 0 dc {vref} ac 1
Rreference reference vref 10k noisy=0

* Logic supply and enable, en high
Vlogic dvdd 0 {dvdd}
Venable enable_drive 0 {dvdd}
Renable enable_drive en 1k

Xreg vdd 0 dvdd en vref vout atarail

* Load block
Iload vout 0 {iload}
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
noise v(vout) Vreference dec 40 10 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
