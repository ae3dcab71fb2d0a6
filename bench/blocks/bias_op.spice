atarail_bias operating point and supply sweep

* supply through 1 ohm
vsup supply 0 {vdd}
rsup supply vdd 1
vcell vdd vcell 0

xdut vcell 0 ib_ea ib_bleed ib_casc 0 vcell 0 0 0 atarail_bias

* loads: NMOS diodes like the amplifier and bleed inputs, cascode bias resistor
vea ib_ea ea_load 0
xea_load ea_load ea_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbleed ib_bleed bleed_load 0
xbleed_load bleed_load bleed_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc_load vdd vcasc 0 sky130_fd_pr__res_high_po W=1 L=900
ccasc vcasc 0 10p
vcasc vcasc ib_casc 0

.save i(vea) i(vbleed) i(vcasc) i(vcell) v(supply) v(vdd) v(vcasc)
.save @m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
op
let ea = i(vea) * 1e6
let bleed = i(vbleed) * 1e6
let casc = i(vcasc) * 1e6
let startup = @m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
let iq = i(vcell) * 1e6
let core = iq - ea - bleed
let drop = v(vdd) - v(vcasc)
echo "ib_ea_ua = $&ea"
echo "ib_bleed_ua = $&bleed"
echo "ib_casc_ua = $&casc"
echo "startup_na = $&startup"
echo "iq_ua = $&iq"
echo "core_ua = $&core"
echo "casc_drop_v = $&drop"
if ea < 5
  echo "bias_op: ib_ea is $&ea uA, below half of nominal, so the reference did not start"
end

* the sweep starts at 2.0 V, so point 5 is 2.25 V
dc vsup 2.0 3.6 0.05
let ea_sweep = i(vea) * 1e6
let casc_sweep = i(vcasc) * 1e6
let startup_sweep = @m.xdut.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e9
let iq_sweep = i(vcell) * 1e6
print v(supply) ea_sweep casc_sweep startup_sweep iq_sweep
let ea_low = ea_sweep[5]
let ea_line = (ea_sweep[32] - ea_sweep[20]) / ea_sweep[26] * 100
let casc_line = (casc_sweep[32] - casc_sweep[20]) / casc_sweep[26] * 100
let startup_max = vecmax(startup_sweep[20,32])
echo "ib_ea_2v25_ua = $&ea_low"
echo "line_ea_pct = $&ea_line"
echo "line_casc_pct = $&casc_line"
echo "startup_max_na = $&startup_max"
.endc
.end
