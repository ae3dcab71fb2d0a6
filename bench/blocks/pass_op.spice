* pass_op: pass cell operating points and a held-gate load step

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* cascode bias, 1.5 uA stands in for the bias cell
xcbias vdd_sw vcasc 0 atarail_cbias
icasc vcasc 0 1.5u

* pass cell and gate capacitor
xpass vdd vdd_sw vcasc gate vout 0 0 vdd atarail_pass
xcgate gate 0 atarail_cgate

* An ideal loop sets the gate source so vout sits at 1.8 V in the operating
* points. Its 10 kohm drive opens 1 ns into the transient, after which only
* cgate holds the gate.
vtarget target 0 1.8
bloop drive 0 v = v(target) + 1e4 * (v(target) - v(vout))
bdrive drive gate i = v(drive, gate) * (time > 1n ? 1e-12 : 1e-4)

* load, 0.5 to 10 mA step at 2 us in the transient
iload vout 0 dc 10m pwl(0 0.5m 2u 0.5m 2.01u 10m)
cload vout esr 200p
rload esr 0 1

.control
let count = 16
* light is 0.6 mA, full is 10 mA
foreach amps 0.6m 10m
  alter iload dc = $amps
  op
  if $amps < 5m
    set tag = light
  else
    set tag = full
  end
  let vgs_f = v(gate) - v(vout)
  let vds_f = v(xpass.mid) - v(vout)
  let vds_c = v(vdd_sw) - v(xpass.mid)
  let vgs_c = v(vcasc) - v(xpass.mid)
  let vcasc_v = v(vcasc)
  let gate_v = v(gate)
  let vout_v = v(vout)
  let id_f = count * @m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[id]
  let gm_f = count * @m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[gm]
  let gmb_f = count * @m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[gmbs]
  let gds_f = count * @m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[gds]
  let gds_c = count * @m.xpass.xmc_1_.msky130_fd_pr__nfet_03v3_nvt[gds]
  let gm_c = count * @m.xpass.xmc_1_.msky130_fd_pr__nfet_03v3_nvt[gm]
  let cgd_f = count * (@m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[cgdo] - @m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[cgd])
  let cgs_f = count * (@m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[cgso] - @m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[cgs])
  let gain_f = gm_f / (gm_f + gmb_f)
  let vdsat_f = @m.xpass.xmf_1_.msky130_fd_pr__nfet_03v3_nvt[vdsat]
  let vdsat_c = @m.xpass.xmc_1_.msky130_fd_pr__nfet_03v3_nvt[vdsat]
  let id_ma = id_f * 1e3
  let gm_ms = gm_f * 1e3
  let gmb_ms = gmb_f * 1e3
  let gds_ms = gds_f * 1e3
  let gm_c_ms = gm_c * 1e3
  let gds_c_ms = gds_c * 1e3
  let cgd_pf = cgd_f * 1e12
  let cgs_pf = cgs_f * 1e12
  let sat_f_mv = 1000 * (vds_f - vdsat_f)
  let sat_c_mv = 1000 * (vds_c - vdsat_c)
  let pole_mhz = 1e-6 * (gm_f + gmb_f) / (2 * pi * 200p)
  echo "vout_$tag = $&vout_v"
  echo "id_f_ma_$tag = $&id_ma"
  echo "gate_$tag = $&gate_v"
  echo "vgs_f_$tag = $&vgs_f"
  echo "vds_f_$tag = $&vds_f"
  echo "vdsat_f_$tag = $&vdsat_f"
  echo "vgs_c_$tag = $&vgs_c"
  echo "vds_c_$tag = $&vds_c"
  echo "vdsat_c_$tag = $&vdsat_c"
  echo "vcasc_$tag = $&vcasc_v"
  echo "gm_f_ms_$tag = $&gm_ms"
  echo "gmb_f_ms_$tag = $&gmb_ms"
  echo "gds_f_ms_$tag = $&gds_ms"
  echo "gm_c_ms_$tag = $&gm_c_ms"
  echo "gds_c_ms_$tag = $&gds_c_ms"
  echo "cgd_f_pf_$tag = $&cgd_pf"
  echo "cgs_f_pf_$tag = $&cgs_pf"
  echo "gain_f_$tag = $&gain_f"
  echo "sat_f_mv_$tag = $&sat_f_mv"
  echo "sat_c_mv_$tag = $&sat_c_mv"
  echo "out_pole_mhz_$tag = $&pole_mhz"
end

* held-gate step
tran 0.5n 4u
meas tran vout_before find v(vout) at=1.99u
meas tran vout_min min v(vout) from=2u to=4u
meas tran vout_end find v(vout) at=3.99u
meas tran gate_before find v(gate) at=1.99u
meas tran gate_end find v(gate) at=3.99u
let droop_mv = (vout_before - vout_min) * 1e3
let settled_drop_mv = (vout_before - vout_end) * 1e3
let gate_drop_mv = (gate_before - gate_end) * 1e3
echo "droop_mv = $&droop_mv"
echo "settled_drop_mv = $&settled_drop_mv"
echo "gate_drop_mv = $&gate_drop_mv"
.endc

.end
