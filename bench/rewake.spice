* Atarail rewake: en low for 1 us in the middle of a wake-up, resistive load

.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

* Logic supply and enable, en rising at 2 us, low from 3.5 to 4.5 us, 1 ns edges
* The operating point already holds the off state, so the rise needs no long wait.
Vlogic dvdd 0 {dvdd}
Venable enable_drive 0 pwl(0 0 2u 0 2.001u {dvdd} 3.5u {dvdd} 3.501u 0 4.5u 0 4.501u {dvdd})
Renable enable_drive en 1k

Xreg vdd 0 dvdd en vref vout vcp atarail

* Load block
Rload vout 0 {1.8/iload}
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block, at the same end of its 0.5 to 2 mA range as the main load
.param iload_cp = {0.5m + (iload - 0.5m) * 1.5 / 9.5}
Rload_cp vcp 0 {1.8 / iload_cp}
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.control
set wr_singlescale
set wr_vecnames
tran 5n 25u
let vref = v(reference)
let vout = v(vout)
let en = v(en)
let dvdd = v(dvdd)
let vds_cascode = v(xreg.xregulator.xcore.vdd_sw) - v(xreg.xregulator.xcore.xpass_mid)
let vds_follower = v(xreg.xregulator.xcore.xpass_mid) - v(xreg.xregulator.vout_core)
let vds_catchup = v(xreg.xregulator.xcore.vdd_sw) - v(xreg.xregulator.vcasc)
let vgd_cascode = v(xreg.xregulator.vcasc) - v(xreg.xregulator.xcore.vdd_sw)
let vgd_follower = v(xreg.xregulator.gate) - v(xreg.xregulator.xcore.xpass_mid)
let vgd_catchup = v(xreg.xregulator.gate) - v(xreg.xregulator.xcore.vdd_sw)
let vcp = v(vcp)
let vds_cascode_cp = v(xreg.xregulator.xcore_cp.vdd_sw) - v(xreg.xregulator.xcore_cp.xpass.mid)
let vds_follower_cp = v(xreg.xregulator.xcore_cp.xpass.mid) - v(xreg.xregulator.vcp_core)
let vds_catchup_cp = v(xreg.xregulator.xcore_cp.vdd_sw) - v(xreg.xregulator.vcasc_cp)
let vgd_cascode_cp = v(xreg.xregulator.vcasc_cp) - v(xreg.xregulator.xcore_cp.vdd_sw)
let vgd_follower_cp = v(xreg.xregulator.gate_cp) - v(xreg.xregulator.xcore_cp.xpass.mid)
let vgd_catchup_cp = v(xreg.xregulator.gate_cp) - v(xreg.xregulator.xcore_cp.vdd_sw)
wrdata tran.txt vout vref en dvdd vds_cascode vds_follower vds_catchup vgd_cascode vgd_follower vgd_catchup vcp vds_cascode_cp vds_follower_cp vds_catchup_cp vgd_cascode_cp vgd_follower_cp vgd_catchup_cp
.endc
.end
