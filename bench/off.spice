* Atarail held off: a supply ramp with en low, a power-down from on, and the loss of dvdd while on

.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

* Logic supply and enable
* en is low through the ramp, high from 20 to 40 us and again from 80 us. dvdd
* is present with logic = 1 and absent with logic = 0, and with logic = 1 it
* falls at 95 us while en is still driven high.
Vlogic dvdd 0 pwl(0 {dvdd * logic} 95u {dvdd * logic} 96u 0)
Venable enable_drive 0 pwl(0 0 20u 0 20.001u {dvdd} 40u {dvdd} 40.001u 0 80u 0 80.001u {dvdd})
Renable enable_drive en 1k

Xreg vdd 0 dvdd en vref vout vcp atarail

* Load block
Rload vout 0 100k
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block
Rload_cp vcp 0 100k
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.control
set wr_singlescale
set wr_vecnames
tran 20n 130u
let supply = v(supply)
let vdd = v(vdd)
let vout = v(vout)
let vref = v(reference)
let en = v(en)
let dvdd = v(dvdd)
let i_off = -i(Vsupply) - i(Vlogic) - i(Venable)
let vcp = v(vcp)
wrdata tran.txt supply vdd vout vref en dvdd i_off vcp
.endc
.end
