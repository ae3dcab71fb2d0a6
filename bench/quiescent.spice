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

* Currents of each part for the datasheet's budget: the supply straps of the
* bias cell and both cores, each core's output strap, and the bleeds' devices
.save all
.save @r.xreg.xregulator.rvdd_bias[i] @r.xreg.xregulator.rvdd_strap[i] @r.xreg.xregulator.rvdd_strap_cp[i]
.save @r.xreg.xregulator.rvout_strap[i] @r.xreg.xregulator.rvcp_strap[i]
.save @m.xreg.xregulator.xbleed.xmo_1_.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xreg.xregulator.xbleed.xmo_2_.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xreg.xregulator.xbleed.xmo_3_.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xreg.xregulator.xbleed.xmo_4_.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xreg.xregulator.xbleed_cp.xmo_1_.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xreg.xregulator.xbleed_cp.xmo_2_.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xreg.xregulator.xbleed_cp.xmo_3_.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xreg.xregulator.xbleed_cp.xmo_4_.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set wr_singlescale
set wr_vecnames
tran 100n 50u
let vref = v(reference)
let vout = v(vout)
let i_rail = -i(Vsupply) - i(Vlogic) - i(Venable)
let i_load = v(vout) / 3.6k + v(vcp) / 3.6k
let vcp = v(vcp)
let i_logic = -i(Vlogic) - i(Venable)
let i_bias = @r.xreg.xregulator.rvdd_bias[i]
let i_core = @r.xreg.xregulator.rvdd_strap[i]
let i_core_cp = @r.xreg.xregulator.rvdd_strap_cp[i]
let i_pin = @r.xreg.xregulator.rvout_strap[i]
let i_pin_cp = @r.xreg.xregulator.rvcp_strap[i]
let i_bleed = @m.xreg.xregulator.xbleed.xmo_1_.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xreg.xregulator.xbleed.xmo_2_.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xreg.xregulator.xbleed.xmo_3_.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xreg.xregulator.xbleed.xmo_4_.msky130_fd_pr__nfet_g5v0d10v5[id]
let i_bleed_cp = @m.xreg.xregulator.xbleed_cp.xmo_1_.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xreg.xregulator.xbleed_cp.xmo_2_.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xreg.xregulator.xbleed_cp.xmo_3_.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xreg.xregulator.xbleed_cp.xmo_4_.msky130_fd_pr__nfet_g5v0d10v5[id]
wrdata tran.txt i_rail i_load vout vref vcp i_logic i_bias i_core i_core_cp i_pin i_pin_cp i_bleed i_bleed_cp
.endc
.end
