* enable: atarail_enable edges, currents, open en, lost dvdd and vdd ramps

* supplies
* vdd ramps in 10 us with en low, and again from 80 us with dvdd gone and en
* driven high, the likeliest way to wake by mistake.
vsupply vdd 0 pwl(0 0 10u {vdd} 66u {vdd} 67u 0 80u 0 90u {vdd})
vlogic dvdd 0 pwl(0 {dvdd} 55u {dvdd} 56u 0)

* en driver, 1 ns edges through 1 kohm
* The driver lets go at 41 us while en is high, so the pull-down alone must
* bring the open pin low. It takes hold again at 50 us.
vdrive drive 0 pwl(0 0 20u 0 20.001u {dvdd} 30u {dvdd} 30.001u 0 40u 0 40.001u {dvdd})
vopen open 0 pwl(0 1 41u 1 41.001u 0 50u 0 50.001u 1)
bdrive drive en i = v(drive, en) * (v(open) > 0.5 ? 1e-3 : 1e-12)

xdut vdd dvdd 0 en pd pd_b atarail_enable

* head switch gates on pd, bias cell gates on pd_b
cpd pd 0 4p
cpd_b pd_b 0 50f

.csparam vdd_level={vdd}
.csparam dvdd_level={dvdd}
.save v(vdd) v(en) v(pd) v(pd_b) i(vsupply) i(vlogic) i(vdrive)

.control
tran 1n 100u 0 20n
let en_mid = dvdd_level / 2
let pd_low = vdd_level * 0.1
let pd_high = vdd_level * 0.9

* wake and sleep, en at half swing to pd at 10% and 90% of vdd
meas tran fall_s trig v(en) val=$&en_mid rise=1 td=15u targ v(pd) val=$&pd_low fall=1 td=15u
meas tran rise_s trig v(en) val=$&en_mid fall=1 td=25u targ v(pd) val=$&pd_high rise=1 td=25u

* settled currents of vdd, dvdd and the en driver together
let i_total = -(i(vsupply) + i(vlogic) + i(vdrive))
meas tran off_a avg i_total from=15u to=19.9u
meas tran on_a avg i_total from=25u to=29.9u
meas tran on_vdd avg i(vsupply) from=25u to=29.9u
meas tran on_en avg i(vdrive) from=25u to=29.9u

* open en and lost dvdd
meas tran open_s trig at=41u targ v(pd) val=$&pd_high rise=1 td=41u
meas tran lost_s trig at=55u targ v(pd) val=$&pd_high rise=1 td=55u
meas tran pd_open find v(pd) at=49.9u
meas tran pd_lost find v(pd) at=65u

* ramps
meas tran pd_b_ramp max v(pd_b) from=0 to=19.9u
meas tran pd_ramp_end find v(pd) at=10u
let pd_lag = v(vdd) - v(pd)
meas tran pd_lag_max max pd_lag from=0 to=19.9u
let above_1v5 = 10u * 1.5 / vdd_level
meas tran pd_lag_late max pd_lag from=$&above_1v5 to=19.9u
meas tran pd_b_ramp_lost max v(pd_b) from=79u to=99u
meas tran pd_ramp_lost_end find v(pd) at=90u

let pd_fall_ns = fall_s * 1e9
let pd_rise_ns = rise_s * 1e9
let on_ua = on_a * 1e6
let on_vdd_ua = -on_vdd * 1e6
let on_en_ua = -on_en * 1e6
let off_na = off_a * 1e9
let open_off_ns = open_s * 1e9
let lost_off_ns = lost_s * 1e9
echo "pd_fall_ns = $&pd_fall_ns"
echo "pd_rise_ns = $&pd_rise_ns"
echo "on_ua = $&on_ua"
echo "on_vdd_ua = $&on_vdd_ua"
echo "on_en_ua = $&on_en_ua"
echo "off_na = $&off_na"
echo "pd_open_v = $&pd_open"
echo "open_off_ns = $&open_off_ns"
echo "pd_dvdd_lost_v = $&pd_lost"
echo "dvdd_lost_off_ns = $&lost_off_ns"
echo "pd_b_ramp_max_v = $&pd_b_ramp"
echo "pd_ramp_end_v = $&pd_ramp_end"
echo "pd_ramp_lag_max_v = $&pd_lag_max"
echo "pd_ramp_lag_above_1v5_v = $&pd_lag_late"
echo "pd_b_ramp_no_dvdd_max_v = $&pd_b_ramp_lost"
echo "pd_ramp_no_dvdd_end_v = $&pd_ramp_lost_end"
.endc
.end
