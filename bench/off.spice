* Atarail held off: en low through a 10 us supply ramp, logic supply present or absent

.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

* Logic supply, present with logic = 1 and absent with logic = 0, and en driven low
Vlogic dvdd 0 {dvdd * logic}
Venable enable_drive 0 0
Renable enable_drive en 1k

Xreg vdd 0 dvdd en vref vout atarail

* Load block
Rload vout 0 100k
Resr vout load_cap 1
Cload load_cap 0 200p

.control
set wr_singlescale
set wr_vecnames
tran 20n 50u
let supply = v(supply)
let vdd = v(vdd)
let vout = v(vout)
let en = v(en)
let i_off = -i(Vsupply) - i(Vlogic) - i(Venable)
wrdata tran.txt supply vdd vout en i_off
.endc
.end
