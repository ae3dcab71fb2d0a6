atarail_ea open-loop gain, swing, margins and noise

.param ibscale = 1

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply2 supply2 0 {vdd}
rsupply2 supply2 vdd2 1
ibias 0 ib {5u * ibscale}
ibias2 0 ib2 {5u * ibscale}

* reference
vref ref 0 {vref}
rref ref inp 10k noisy=0

* amplifier under test, loop closed at DC only
* The feedback divider sits on the regulator output, not on the gate, so a
* controlled source stands in for it here to keep the 30 kohm off out.
x1 vdd 0 inp inn out ib atarail_ea
cgate out 0 25p
cgd out 0 0.6p
efeedback fb 0 out 0 {2 / 3}
lclose fb inn 1e9
cstim inn stim 1
vstim stim 0 dc 0 ac 1

* second copy in open loop for the swing sweep
x2 vdd2 0 inp2 inn2 out2 ib2 atarail_ea
vref2 inp2 0 {vref}
vdiff inn2 inp2 0
cgate2 out2 0 25.6p

.control
save all
op
let vout = v(out)
let vinn = v(inn)
let vib = v(ib)
let itotal = -i(vsupply)
let tail_vds = @m.x1.xmtail.msky130_fd_pr__nfet_g5v0d10v5[vds]
let tail_vdsat = @m.x1.xmtail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let tail_margin = 1000 * (tail_vds - tail_vdsat)
let gm_inp = @m.x1.xminp.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_inn = @m.x1.xminn.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id_inn = @m.x1.xminn.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_tail = @m.x1.xmtail.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_pair = (gm_inp + gm_inn) / 2
let gm_over_id = gm_inn / id_inn
let loop_ugf = gm_pair * (2 / 3) * 0.92 / (2 * pi * 25p)
echo "out_dc_v = $&vout"
echo "inn_dc_v = $&vinn"
echo "ib_pin_v = $&vib"
echo "supply_ua = $&itotal"
echo "tail_ua = $&id_tail"
echo "tail_margin_mv = $&tail_margin"
echo "gm_pair_us = $&gm_pair"
echo "gm_over_id = $&gm_over_id"
echo "loop_ugf_est_hz = $&loop_ugf"
print v(x1.tail) @m.x1.xmpsn.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.x1.xmpcn.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.x1.xmncn.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.x1.xmnmn.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.x1.xmpcn.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xmncn.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.x1.xmnmn.msky130_fd_pr__nfet_g5v0d10v5[vth] v(x1.foldp) v(x1.foldn) v(x1.mirror) v(x1.sinkp) v(x1.sinkn) v(x1.vbp) v(x1.vcp) v(x1.vcn)
let itotal_ua = itotal * 1e6
echo "supply_ua = $&itotal_ua"

ac dec 50 1 1g
let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0
meas ac phase_ugf_deg find phase_deg at=ugf_hz
meas ac phase_10mhz_deg find phase_deg at=10e6
meas ac pole2_hz when phase_deg=-135
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_hz = $&ugf_hz"
echo "phase_ugf_deg = $&phase_ugf_deg"
echo "phase_10mhz_deg = $&phase_10mhz_deg"
echo "pole2_hz = $&pole2_hz"

noise v(out) vstim dec 20 10 1e6
setplot noise2
let vn_in_uvrms = 1e6 * inoise_total
let vn_out_uvrms = 1.5 * vn_in_uvrms
echo "vn_in_uvrms = $&vn_in_uvrms"
echo "vn_reg_out_uvrms = $&vn_out_uvrms"

dc vdiff -20m 20m 10u
let slope = abs(deriv(v(out2)))
let peak = vecmax(slope)
let inrange = slope ge (peak / 2)
let out_max_v = vecmax(v(out2) * inrange)
let out_min_v = vecmin(v(out2) * inrange + 10 * (1 - inrange))
let rail_high_v = vecmax(v(out2))
let rail_low_v = vecmin(v(out2))
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
echo "out_rail_high_v = $&rail_high_v"
echo "out_rail_low_v = $&rail_low_v"
.endc

.end
