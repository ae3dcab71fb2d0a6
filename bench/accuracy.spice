* Atarail output accuracy at both ends of the load range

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

* Load blocks
* Both sinks follow one control, so each output moves from the light to the
* heavy end of its own range (0.5 to 10 mA, 0.5 to 2 mA) at the same time.
Vload load_control 0 pwl(0 0 2u 0 2.5u 1)
Iload vout 0 0.5m
Gload vout 0 load_control 0 9.5m
Resr vout load_cap 1
Cload load_cap 0 200p
Iload_cp vcp 0 0.5m
Gload_cp vcp 0 load_control 0 1.5m
Resr_cp vcp load_cap_cp 1
Cload_cp load_cap_cp 0 100p

.save all
.save @m.xreg.xregulator.xbias.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set wr_singlescale
set wr_vecnames
* The light end is the operating point, held until 2 us, and the heavy end
* the last microsecond of the run. A DC sweep needed gmin stepping at every
* point in this simulator mode and cost several times this transient.
tran 20n 14u
let vref = v(vref)
let vout = v(vout)
let vcp = v(vcp)
wrdata tran.txt vout vref vcp

* operating point at the light end, from the run's first sample
let ib_ea = @m.xreg.xregulator.xbias.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
let vout = vout[0]
let vref = vref[0]
let ib_ea = ib_ea[0]
let vcp = vcp[0]
print vout vref ib_ea vcp > op.txt
.endc
.end
