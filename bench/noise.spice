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

Xreg vdd 0 dvdd en vref vout vcp atarail

* Load block
Iload vout 0 {iload}
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block, at the same end of its 0.5 to 2 mA range as the main load
.param iload_cp = {0.5m + (iload - 0.5m) * 1.5 / 9.5}
Iload_cp vcp 0 {iload_cp}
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
noise v(vout) Vreference dec 40 10 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
noise v(vcp) Vreference dec 40 10 1meg
setplot noise3
wrdata noise_cp.txt onoise_spectrum
.endc
.end
