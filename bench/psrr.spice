* Atarail supply rejection at 10 mA

.include $ROOT/netlist/atarail_core.spice
.include $ROOT/netlist/atarail.spice

* Supply and reference
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 1
Vreference reference 0 {vref}
Rreference reference vref 10k

Xreg vdd 0 vref vout atarail

* Load block
Iload vout 0 10m
Resr vout load_cap 1
Cload load_cap 0 200p

.control
set wr_singlescale
set wr_vecnames
op
let vout = v(vout)
let vref = v(vref)
let ib_ea = @m.xreg.xregulator.xbias.xmout_ea.msky130_fd_pr__pfet_g5v0d10v5[id]
print vout vref ib_ea > op.txt

* follower operating point, array member Mf[1] (XMf_1_ in the netlist) times 16
* BSIM4's cgd leaves out the overlap, which is most of it here, so cgdo is added.
let follower_gm_ms = 16e3 * @m.xreg.xregulator.xcore.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[gm]
let follower_gmb_ms = 16e3 * @m.xreg.xregulator.xcore.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let follower_gds_ms = 16e3 * @m.xreg.xregulator.xcore.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[gds]
let follower_cgd_pf = 16e12 * (@m.xreg.xregulator.xcore.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[cgdo] - @m.xreg.xregulator.xcore.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[cgd])
echo "follower_gm_ms = $&follower_gm_ms"
echo "follower_gmb_ms = $&follower_gmb_ms"
echo "follower_gds_ms = $&follower_gds_ms"
echo "follower_cgd_pf = $&follower_cgd_pf"

ac dec 40 1k 100meg
let vout = v(vout)
let vdd = v(vdd)
wrdata ac.txt vout vdd
.endc
.end
