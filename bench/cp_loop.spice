* Atarail charge-pump loop gain by Tian's method, broken at its feedback node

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

* Regulator with the charge pump's loop opened between divider and amplifier
Xreg vdd 0 dvdd en vref vout vcp fb fb fb_return fb_forward atarail_split
Vbreak fb_forward fb_return dc 0 ac 1
Iinject 0 fb_return dc 0 ac 0

* Main load block at 10 mA
Iload vout 0 10m
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block
Iload_cp vcp 0 {iload}
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.control
set wr_singlescale
set wr_vecnames
op
let vout = v(vout)
let vref = v(vref)
let ib_ea = @m.xreg.xbias.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
let vcp = v(vcp)
let ib_ea_cp = @m.xreg.xbias.xmout_ea_cp.msky130_fd_pr__pfet_g5v0d10v5[id]
print vout vref ib_ea vcp ib_ea_cp > op.txt

* voltage injection, then current injection
ac dec 40 10 1g
let fb_return = v(fb_return)
let fb_forward = v(fb_forward)
wrdata ac_voltage.txt fb_return fb_forward
alter Vbreak acmag = 0
alter Iinject acmag = 1
ac dec 40 10 1g
let i_break = i(Vbreak)
wrdata ac_current.txt i_break
.endc
.end
