* Atarail start-up from a 10 us supply ramp into a resistive load

.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

* Logic supply and enable, en high from the start with a 1 ns edge
Vlogic dvdd 0 {dvdd}
Venable enable_drive 0 pwl(0 0 1n {dvdd})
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
tran 10n 30u
let vref = v(reference)
let vout = v(vout)
let vds_cascode = v(xreg.xregulator.xcore.vdd_sw) - v(xreg.xregulator.xcore.xpass_mid)
let vds_follower = v(xreg.xregulator.xcore.xpass_mid) - v(xreg.xregulator.vout_core)
let vds_catchup = v(xreg.xregulator.xcore.vdd_sw) - v(xreg.xregulator.vcasc)
let vds_cascode_cp = v(xreg.xregulator.xcore_cp.vdd_sw) - v(xreg.xregulator.xcore_cp.xpass.mid)
let vds_follower_cp = v(xreg.xregulator.xcore_cp.xpass.mid) - v(xreg.xregulator.vcp_core)
let vds_catchup_cp = v(xreg.xregulator.xcore_cp.vdd_sw) - v(xreg.xregulator.vcasc_cp)
let vcp = v(vcp)
wrdata tran.txt vout vref vcp vds_cascode vds_follower vds_catchup vds_cascode_cp vds_follower_cp vds_catchup_cp
.endc
.end
