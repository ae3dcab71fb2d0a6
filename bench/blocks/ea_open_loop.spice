atarail_ea open-loop gain, swing, margins and noise

.param ibscale = 1

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias 0 ib {10u * ibscale}

* reference, its source resistor kept silent so the noise is the amplifier's own
vref ref 0 {vref}
rref ref inp 10k noisy=0

* amplifier under test, loop closed at DC only
* The feedback divider sits on the regulator output, not on the gate, so a
* controlled source stands in for it here to keep the 30 kohm off out.
x1 vdd 0 inp inn out ib atarail_ea
cgate out 0 25p
cgd out 0 0.6p
efeedback fb 0 out 0 {2 / 3}
vshift fbshift fb 0
lclose fbshift inn 1e9
cstim inn stim 1
vstim stim 0 dc 0 ac 1

.control
op
let vout = v(out)
let vinp_dc = v(inp)
let offset_uv = 1e6 * (v(inn) - v(inp))
let vib = v(ib)
let supply_ua = -1e6 * i(vsupply)
let tail_vds = @m.x1.xmtail.msky130_fd_pr__nfet_g5v0d10v5[vds]
let tail_vdsat = @m.x1.xmtail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let tail_margin = 1000 * (tail_vds - tail_vdsat)
let gm_inp = @m.x1.xminp.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_inn = @m.x1.xminn.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id_inn = @m.x1.xminn.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_tail = 1e6 * @m.x1.xmtail.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm_pair = 1e6 * (gm_inp + gm_inn) / 2
let gm_over_id = gm_inn / id_inn
let loop_ugf = 1e-6 * gm_pair * (2 / 3) * 0.92 / (2 * pi * 25p)
echo "out_dc_v = $&vout"
echo "offset_uv = $&offset_uv"
set refvolt = "$&vinp_dc"
echo "ib_pin_v = $&vib"
echo "supply_ua = $&supply_ua"
echo "tail_ua = $&id_tail"
echo "tail_margin_mv = $&tail_margin"
echo "gm_pair_us = $&gm_pair"
echo "gm_over_id = $&gm_over_id"
echo "loop_ugf_est_hz = $&loop_ugf"
print v(x1.tail) v(x1.foldp) v(x1.foldn) v(x1.mirror) v(x1.sinkn) v(x1.vbp) v(x1.vcp) v(x1.vcn)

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

* output range
* The DC loop is moved to each output level by an offset in the feedback,
* and the gain is read at 1 Hz there. The range is where it stays above 60 dB.
setplot const
let step = 0
set levels = ( )
set gains = ( )
set peak = -1000
while step < 71
  let shift = $refvolt - (0.1 + 0.05 * step) / 1.5
  alter vshift dc = $&shift
  op
  let level = v(out)
  set levels = ( $levels $&level )
  ac lin 1 1 1
  let gainstep = db(-v(out) / v(inn))
  set gains = ( $gains $&gainstep )
  if gainstep > $peak
    set peak = "$&gainstep"
  end
  let step = step + 1
end

let floor = 60
let out_max_v = 0
let out_min_v = 10
let index = 1
foreach gain $gains
  if $gain > floor
    let level = $levels[$&index]
    if level > out_max_v
      let out_max_v = level
    end
    if level < out_min_v
      let out_min_v = level
    end
  end
  let index = index + 1
end
let peak_gain_db = $peak
echo "peak_gain_db = $&peak_gain_db"
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
.endc

.end
