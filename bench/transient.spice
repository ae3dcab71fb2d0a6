* Atarail transient: start-up, 0.5 to 10 mA load step and release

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
* The 3.6 kohm resistor carries the 0.5 mA base load through start-up, where a
* current sink would pull vout below ground, and the sink adds the 9.5 mA step.
Rbase vout 0 3.6k
Istep vout 0 pwl(0 0 30u 0 30.01u 9.5m 40u 9.5m 40.01u 0)
Resr vout load_cap 1
Cload load_cap 0 200p

* Charge-pump load block, 2 mA held through the main output's step, where the
* main step moves vcp most
Rbase_cp vcp 0 900
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.control
set wr_singlescale
set wr_vecnames
tran 5n 50u
let vref = v(reference)
let vout = v(vout)
let vcp = v(vcp)
wrdata tran.txt vout vref vcp
.endc
.end
