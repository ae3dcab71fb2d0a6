* Atarail quiescent current at 0.5 mA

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
Rload vout 0 3.6k
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block, 0.5 mA
Rload_cp vcp 0 3.6k
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.control
set wr_singlescale
set wr_vecnames
tran 20n 50u
let vref = v(reference)
let vout = v(vout)
let i_rail = -i(Vsupply) - i(Vlogic) - i(Venable)
let i_load = v(vout) / 3.6k + v(vcp) / 3.6k
let vcp = v(vcp)
wrdata tran.txt i_rail i_load vout vref vcp
.endc
.end
