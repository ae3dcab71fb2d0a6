* Atarail charge-pump output: 0.5 to 2 mA load step and release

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

* Main load block, 0.5 mA held
Rload vout 0 3.6k
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block
* The step starts from the operating point, which post.py checks is a working
* one, so it comes at 5 us rather than after a supply ramp.
Rbase_cp vcp 0 3.6k
Istep_cp vcp 0 pwl(0 0 5u 0 5.01u 1.5m 12u 1.5m 12.01u 0)
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.control
set wr_singlescale
set wr_vecnames
tran 5n 20u
let vref = v(reference)
let vout = v(vout)
let vcp = v(vcp)
wrdata tran.txt vcp vref vout
.endc
.end
