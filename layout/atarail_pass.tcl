# Atarail native pass arrays and head switch

source [file join [file dirname [info script]] block.tcl]

proc atarail_pass_draw {} {
    set cell atarail_pass

    # Devices
    set unit_count 16     ;# 16 units of 125 um per row give the 2000 um of each array
    set unit_w 12.5       ;# finger width, 10 fingers make one 125 um unit
    set unit_nf 10
    set unit_l 0.5        ;# shortest native length, as in the schematic
    set unit_gap 0.81     ;# diffusion space between units, gives a 9 um unit step
    set catch_w 4.0       ;# catch-up device, one finger, as in the schematic
    set catch_gap 0.8     ;# diffusion space from the last cascode to the catch-up device
    set switch_l 0.5      ;# head switch in units like the native ones, shortest 5 V length
    set off_w 1.0         ;# gate and output pull-downs, one finger each, as in the schematic
    set goff_l 1.0
    set voff_l 4.0
    set hold_w 2.0        ;# switch gate pull-up Msw_off, one finger, as in the schematic
    set hold_l 0.5
    set sink_w 0.42       ;# switch gate sink Msw_ramp, one finger, as in the schematic
    set sink_l 20.0
    set pre_w 4.0         ;# vcasc precharge diode Mpre, one finger, as in the schematic
    set pre_l 0.5
    set hold_gap 0.8      ;# switch diffusion to Msw_off's
    set pre_gap 2.4       ;# catch-up device to Mpre, centre to centre
    set sink_gap 1.0      ;# p-tap ring to Msw_ramp's box, hvi 0.7 um clear of the ring's
    set sink_box 0.99     ;# Msw_ramp's box across, turned upright

    # Wiring
    set bar 1.0           ;# gate, vcasc, sw_gate and pd_b bars on metal1, carry only gate charge
    set ring 0.6          ;# guard ring and tap strip width
    set ring_space 0.29   ;# metal1 space from the bars to ring and tap, above the wide-metal rule
    set edge 1.0          ;# pins reach this far past the ring to the cell edge
    set pin 1.0           ;# gate, vcasc, pd, pd_b and vss pins on metal2, signal current only
    set plate_gap 1.0     ;# space between the vdd, vdd_sw, mid and vout plates on metal2
    set via_end 0.6       ;# via rows stop this far short of a plate edge at the row centre
    set well_gap 1.0      ;# p-tap ring to the switch's n-well
    set well_in 0.35      ;# n-well past its n-tap ring, over the 0.33 um rule
    set tap_gap 0.6       ;# switch diffusion to the n-tap ring's right side
    # The vdd and vout buses are metal2, metal3 and metal4 in parallel along
    # the full cell, 8 um high. Hand figure from the vout pin to the follower
    # sources, with the kit's sheet and via figures:
    #   bus, 159 um fed at one end, load spread along it:
    #     1/(1/125 + 1/47 + 1/47) = 19.8 mohm/sq, 159/8 = 19.9 sq, 0.394/2 = 0.20 ohm
    #   metal2 plate, 143 um wide, at most 2.6 um from bus to vias: 0.002 ohm
    #   via1, 96 source stripes x 17 cuts at 4.5 ohm: 0.003 ohm
    #   metal1 stripes, 0.32 um x 12.5 um with the current spread along them:
    #     0.125 x 12.5/0.32 / 3 = 1.6 ohm each, and with the two outer stripes
    #     of each unit at half load, 80 in parallel 0.02 ohm
    #   mcon, 96 stripes x 34 cuts at 9.3 ohm: 0.003 ohm
    #   total 0.22 ohm, or 0.03 ohm where the level above lands along the bus.
    # A trial extraction with wire resistance gave 0.31 ohm on average from the
    # vout pin to the follower sources, more than this figure, still under 0.5.
    # Current density at 10 mA against the kit's limits at 90 C: bus metal2
    # alone 1.25 mA/um (2.8), an inner stripe 0.125 mA in 0.23 um at its narrowest, 0.54 mA/um
    # (2.8), 7 uA a via1 cut (290), 4 uA an mcon (360), 1.3 uA for each of the
    # 7448 via2 cuts of a bus (480).
    set bus 8.0
    # The same 10 mA run from the vdd bus through the head switch to the
    # cascode drains. The switch's sources take the upper half of each stripe
    # on the vdd plate, its drains the lower half on the vdd_sw plate, which
    # carries the current about 5 um down to the cascode drain vias:
    #   bus as above: 0.20 ohm
    #   metal2 vdd plate, 143 um wide, at most 2.6 um from bus to vias: 0.002 ohm
    #   switch sources, 96 stripes as above: via1 0.003, metal1 0.02, mcon 0.003 ohm
    #   switch drains, 80 stripes: via1 0.003, metal1 0.02, mcon 0.003 ohm
    #   metal2 vdd_sw plate, 143 um wide, 5 um from switch to cascode vias: 0.004 ohm
    #   cascode drains, 80 stripes: via1 0.003, metal1 0.02, mcon 0.003 ohm
    #   total 0.28 ohm from the vdd pin, or 0.08 ohm where the level above lands
    #   along the bus, against the channel's own, 4.7 ohm at ss, 85 C,
    #   3.0 V in the switch's sizing run.
    # At 10 mA: 0.07 mA/um in either plate (2.8), 0.54 mA/um in an inner stripe
    # (2.8), 7 uA a via1 cut (290), 4 uA an mcon (360).

    # Generator geometry
    set pitch [expr {$unit_l + 0.29}]
    set unit_hx [expr {$unit_nf * $pitch / 2.0 + 0.145}]
    set finger_hx [expr {$pitch / 2.0 + 0.145}]
    set stripe_hy [expr {$unit_w / 2.0}]
    set pad_in [expr {$unit_w / 2.0 + 0.16}]
    set switch_pad_in [expr {$unit_w / 2.0 + 0.205}]
    set catch_pad_lo [expr {$catch_w / 2.0 + 0.39}]
    set catch_pad_hi [expr {$catch_w / 2.0 + 0.16}]
    set off_pad_lo [expr {$off_w / 2.0 + 0.16}]
    set off_pad_hi [expr {$off_w / 2.0 + 0.39}]
    set off_stripe [expr {$voff_l / 2.0 + 0.145}]

    # Floorplan
    set ring_x0 $edge
    set join_x0 [expr {$ring_x0 + $ring + 0.8}]
    set join_x1 [expr {$join_x0 + $bar}]
    set x0 [expr {$join_x1 + 0.6}]
    set unit_step [expr {2 * $unit_hx + $unit_gap}]
    set x1 [expr {$x0 + $unit_count * 2 * $unit_hx + ($unit_count - 1) * $unit_gap}]
    set xk [expr {$x1 + $catch_gap + $finger_hx}]
    set xo [expr {$xk + 1.7 + $voff_l / 2.0 + 0.29}]
    set ring_x1 [expr {$xo + $voff_l / 2.0 + 0.29 + 0.7 + $ring}]
    set xh [expr {$x1 + $hold_gap + $finger_hx}]
    set xp [expr {$xk + $pre_gap}]
    set x_sink [expr {$ring_x1 + $sink_gap}]
    set width [expr {$x_sink + $sink_box + $edge}]
    set bar_reach [expr {$pad_in + $bar + $ring_space}]
    set yf [expr {$bus / 2.0 + $ring + $bar_reach}]
    set ym [expr {$yf + $bar_reach}]
    set yc [expr {$ym + $ring + $bar_reach}]
    set top_reach [expr {$stripe_hy + 0.63}]
    set yk [expr {$yc + $plate_gap / 2.0 + $catch_w / 2.0}]
    set ring_y1 [expr {$yc + $top_reach + $ring}]
    set well_y0 [expr {$ring_y1 + $well_gap}]
    set tap_y0 [expr {$well_y0 + $well_in}]
    set sw_bar_y0 [expr {$tap_y0 + $ring + $ring_space}]
    set ys [expr {$sw_bar_y0 + $bar + $switch_pad_in}]
    set tap_y1 [expr {$ys + $top_reach + $ring}]
    set height [expr {$ys + $top_reach + $ring / 2.0 + $bus / 2.0}]
    set yv [expr {$bus + 2.2}]
    set yg [expr {$yf + $pad_in + $bar / 2.0}]
    set hold_y0 [expr {$sw_bar_y0 + 2 * $bar}]
    set pd_b_y0 [expr {$hold_y0 + $hold_w + 0.205}]
    set pd_b_y1 [expr {$pd_b_y0 + $bar}]
    set y_sink [expr {$sw_bar_y0 + 0.2 - $sink_l - 0.32}]

    # Drawing helpers
    # Every device's bounding box starts 0.44 um below its channel, at the
    # bottom gate contact, also with topc 0, where the box is not centred.
    # The 5 V pfet's box starts 0.5 um below, at its own n-well. With botc 0
    # the boxes start 0.13 um (nfet) and 0.31 um (pfet) below the channel.
    set place {{device name xc yb args} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        move to [format %.3fum [expr {$xc - ($bx2 - $bx1) / 2.0}]] [format %.3fum $yb]
        select clear
    }}
    # Turned a quarter clockwise, placed by the lower left corner of its box
    set place_upright {{device name xl yb args} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
        select cell $name
        rotate 90
        select cell $name
        move to [format %.3fum $xl] [format %.3fum $yb]
        select clear
    }}
    set via {{x y} {
        block::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        block::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}
    set stack {{x y} {
        block::rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        block::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        block::rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        block::rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        block::rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }}

    # Fresh cell
    set saved_units [block::fresh $cell]

    # Switch row (top), cascode row and follower row (bottom)
    # The cascode gates are contacted at the bottom only, so that no vcasc metal
    # runs under the vdd_sw plate. One-ended poly adds about 2.5 ohm to a dc bias.
    set unit_hy [expr {$unit_w / 2.0 + 0.44}]
    set switch_hy [expr {$unit_w / 2.0 + 0.5}]
    for {set i 0} {$i < $unit_count} {incr i} {
        set xu [expr {$x0 + $unit_hx + $i * $unit_step}]
        apply $place pfet_g5v0d10v5 Ms[expr {$i + 1}] $xu [expr {$ys - $switch_hy}] \
            w $unit_w l $switch_l nf $unit_nf guard 0 topc 0
        apply $place nfet_03v3_nvt Mc[expr {$i + 1}] $xu [expr {$yc - $unit_hy}] \
            w $unit_w l $unit_l nf $unit_nf guard 0 topc 0
        apply $place nfet_03v3_nvt Mf[expr {$i + 1}] $xu [expr {$yf - $unit_hy}] \
            w $unit_w l $unit_l nf $unit_nf guard 0
    }

    # Catch-up device, gate contact at the bottom only
    apply $place nfet_03v3_nvt Mcatch $xk [expr {$yk - $catch_w / 2.0 - 0.44}] \
        w $catch_w l $unit_l nf 1 guard 0 topc 0

    # Pull-downs beside the catch-up device, gate near the follower's top bar
    # and vout just above the bus
    set off_hy [expr {$off_w / 2.0 + 0.44}]
    apply $place nfet_g5v0d10v5 Mgoff $xo [expr {$yg - $off_hy}] \
        w $off_w l $goff_l nf 1 guard 0
    apply $place nfet_g5v0d10v5 Mvoff $xo [expr {$yv - $off_hy}] \
        w $off_w l $voff_l nf 1 guard 0

    # Precharge diode beside the catch-up device, which also runs from vdd_sw
    # to vcasc, so its source reaches the vcasc pin in a few um
    apply $place nfet_g5v0d10v5 Mpre $xp [expr {$yk - $pre_w / 2.0 - 0.13}] \
        w $pre_w l $pre_l nf 1 guard 0 botc 0

    # Msw_off in the switch's own n-well, at the end of the sw_gate bar
    apply $place pfet_g5v0d10v5 Msw_off $xh [expr {$hold_y0 - 0.31}] \
        w $hold_w l $hold_l nf 1 guard 0 botc 0

    # Msw_ramp stands upright outside the p-tap ring, because its 20 um channel
    # fits across no row. Its drain meets the end of the sw_gate bar, and its
    # gate contact faces away from the ring.
    apply $place_upright nfet_g5v0d10v5 Msw_ramp $x_sink $y_sink \
        w $sink_w l $sink_l nf 1 guard 0 topc 1 botc 0

    # Stripe vias: outer stripes (even) are sources, inner stripes drains
    set via_lo [expr {-$stripe_hy + 0.15}]
    set via_hi [expr {$stripe_hy - 0.15}]
    for {set i 0} {$i < $unit_count} {incr i} {
        set xs0 [expr {$x0 + $i * $unit_step + 0.145}]
        for {set k 0} {$k <= $unit_nf} {incr k} {
            set xs [expr {$xs0 + $k * $pitch}]
            foreach y [list $yf $yc $ys] {
                block::rect metal1 [expr {$xs - 0.16}] [expr {$y + $via_lo}] [expr {$xs + 0.16}] [expr {$y + $via_hi}]
            }
            if {$k % 2 == 0} {
                block::rect via1 [expr {$xs - 0.13}] [expr {$yf + $via_lo}] [expr {$xs + 0.13}] [expr {$yf - $via_end}]
                block::rect via1 [expr {$xs - 0.13}] [expr {$yc + $via_lo}] [expr {$xs + 0.13}] [expr {$yc - $via_end}]
                block::rect via1 [expr {$xs - 0.13}] [expr {$ys + $via_end}] [expr {$xs + 0.13}] [expr {$ys + $via_hi}]
            } else {
                block::rect via1 [expr {$xs - 0.13}] [expr {$yf + $via_end}] [expr {$xs + 0.13}] [expr {$yf + $via_hi}]
                block::rect via1 [expr {$xs - 0.13}] [expr {$yc + $via_end}] [expr {$xs + 0.13}] [expr {$yc + $via_hi}]
                block::rect via1 [expr {$xs - 0.13}] [expr {$ys + $via_lo}] [expr {$xs + 0.13}] [expr {$ys - $via_end}]
            }
        }
    }
    set xd [expr {$xk + $pitch / 2.0}]
    block::rect metal1 [expr {$xd - 0.16}] [expr {$yk - $catch_w / 2.0 + 0.1}] [expr {$xd + 0.16}] [expr {$yk + $catch_w / 2.0 - 0.1}]
    block::rect via1 [expr {$xd - 0.13}] [expr {$yk - $catch_w / 2.0 + 0.1}] [expr {$xd + 0.13}] [expr {$yk + $catch_w / 2.0 - 0.1}]

    # Plates on metal2: vout, mid, vdd_sw, vdd
    # vdd_sw reaches the right edge only as far up as the catch-up and
    # precharge drains, which leaves room for pd_b above it.
    set top [expr {$height - $bus}]
    set sw_y [expr {$yc + $plate_gap / 2.0}]
    block::rect metal2 $x0 0 $x1 [expr {$yf - $plate_gap / 2.0}]
    block::rect metal2 $x0 [expr {$yf + $plate_gap / 2.0}] $x1 [expr {$yc - $plate_gap / 2.0}]
    block::rect metal2 $x0 $sw_y $x1 [expr {$ys - $plate_gap / 2.0}]
    block::rect metal2 $x1 $sw_y $width [expr {$yk + $catch_w / 2.0 + 0.7}]
    block::rect metal2 $x0 [expr {$ys + $plate_gap / 2.0}] $x1 $height

    # vdd and vout buses
    foreach y1 [list 0 $top] {
        set y2 [expr {$y1 + $bus}]
        block::rect metal2 0 $y1 $width $y2
        block::rect metal3 0 $y1 $width $y2
        block::rect metal4 0 $y1 $width $y2
        block::rect via2 0.2 [expr {$y1 + 0.2}] [expr {$width - 0.2}] [expr {$y2 - 0.2}]
        block::rect via3 0.2 [expr {$y1 + 0.2}] [expr {$width - 0.2}] [expr {$y2 - 0.2}]
    }

    # Gate bars, joined at the left end
    block::rect metal1 $join_x0 [expr {$yf - $pad_in - $bar}] $x1 [expr {$yf - $pad_in}]
    block::rect metal1 $join_x0 [expr {$yf + $pad_in}] [expr {$xk + 1.1}] [expr {$yf + $pad_in + $bar}]
    block::rect metal1 $join_x0 [expr {$yf - $pad_in - $bar}] $join_x1 [expr {$yf + $pad_in + $bar}]
    block::rect metal1 $join_x0 [expr {$yc - $pad_in - $bar}] [expr {$xk - 0.38}] [expr {$yc - $pad_in}]

    # vcasc leaves at the right, beside the catch-up device, toward the filter
    set vcasc_y [expr {$yc - $pad_in - $bar / 2.0}]
    block::rect via1 [expr {$x1 + 0.4}] [expr {$vcasc_y - 0.3}] [expr {$x1 + 0.7}] [expr {$vcasc_y + 0.3}]

    # Catch-up gate round the right of the device down to the follower bar,
    # source down the left to the vcasc bar
    block::rect metal1 [expr {$xk - 0.23}] [expr {$yk - $catch_pad_lo}] [expr {$xk + 1.1}] [expr {$yk - $catch_pad_hi}]
    block::rect metal1 [expr {$xk + 0.7}] [expr {$yf + $pad_in}] [expr {$xk + 1.1}] [expr {$yk - $catch_pad_hi}]
    block::rect metal1 [expr {$xk - 0.68}] [expr {$yc - $pad_in - $bar}] [expr {$xk - 0.38}] [expr {$yk - $catch_w / 2.0 + 0.5}]

    # Pull-downs: Mgoff's drain onto the follower's top bar, Mvoff's down to
    # the vout bus, both sources onto the ring's right side
    set ring_in [expr {$ring_x1 - $ring + 0.1}]
    block::rect metal1 [expr {$xk + 0.7}] [expr {$yg - 0.3}] [expr {$xo - 0.53}] [expr {$yg + 0.3}]
    block::rect metal1 [expr {$xo + 0.53}] [expr {$yg - 0.3}] $ring_in [expr {$yg + 0.3}]
    block::rect metal1 [expr {$xo + $off_stripe - 0.115}] [expr {$yv - 0.3}] $ring_in [expr {$yv + 0.3}]
    apply $via [expr {$xo - $off_stripe}] $yv
    block::rect metal2 [expr {$xo - $off_stripe - 0.3}] [expr {$bus - 0.5}] [expr {$xo - $off_stripe + 0.3}] [expr {$yv + 0.3}]

    # Precharge diode: gate tied to the drain at the top, drain onto the
    # vdd_sw plate, source down to the vcasc pin
    set pre_top [expr {$yk + $pre_w / 2.0}]
    set pre_bottom [expr {$yk - $pre_w / 2.0}]
    block::rect metal1 [expr {$xp + 0.235}] [expr {$pre_bottom + 0.1}] [expr {$xp + 0.555}] [expr {$pre_top - 0.1}]
    block::rect metal1 $xp [expr {$pre_top - 0.2}] [expr {$xp + 0.555}] [expr {$pre_top + 0.39}]
    block::rect via1 [expr {$xp + 0.265}] [expr {$pre_bottom + 0.15}] [expr {$xp + 0.525}] [expr {$pre_top - 0.15}]
    block::rect metal1 [expr {$xp - 0.555}] [expr {$vcasc_y - 0.3}] [expr {$xp - 0.235}] [expr {$pre_top - 0.1}]
    block::rect via1 [expr {$xp - 0.525}] [expr {$vcasc_y - 0.13}] [expr {$xp - 0.265}] [expr {$vcasc_y + 0.13}]

    # sw_gate: the switch's gate bar on to Msw_off's drain, out over the
    # n-tap ring's bare right side and on to Msw_ramp's drain at the top of
    # its stripe
    block::rect metal1 $x0 $sw_bar_y0 [expr {$x_sink + 0.55}] [expr {$sw_bar_y0 + $bar}]
    block::rect metal1 [expr {$xh + 0.235}] $sw_bar_y0 [expr {$xh + 0.555}] [expr {$hold_y0 + $hold_w - 0.1}]

    # Msw_off's source onto the vdd bus on a metal2 strap, Msw_ramp's onto
    # the ring's right side
    set hold_source [expr {$xh - 0.395}]
    block::rect metal1 [expr {$hold_source - 0.16}] [expr {$hold_y0 + 0.1}] [expr {$hold_source + 0.16}] [expr {$hold_y0 + $hold_w - 0.1}]
    block::rect via1 [expr {$hold_source - 0.13}] [expr {$hold_y0 + 0.15}] [expr {$hold_source + 0.13}] [expr {$hold_y0 + $hold_w - 0.15}]
    block::rect metal2 [expr {$hold_source - 0.3}] [expr {$hold_y0 + 0.1}] [expr {$hold_source + 0.3}] [expr {$height - $bus + 0.5}]
    block::rect metal1 [expr {$ring_x1 - 0.3}] [expr {$y_sink - 0.07}] [expr {$x_sink + 0.55}] [expr {$y_sink + 0.31}]

    # pd_b: from Msw_off's gate contact over the bare ring side to a riser
    # down Msw_ramp's gate contact, and out to the pin
    block::rect metal1 [expr {$xh - 0.23}] $pd_b_y0 [expr {$x_sink + 1.21}] $pd_b_y1
    block::rect metal1 [expr {$x_sink + 0.71}] [expr {$y_sink + $sink_l}] [expr {$x_sink + 1.21}] $pd_b_y1
    block::rect via1 [expr {$x_sink + 0.83}] [expr {$pd_b_y0 + 0.2}] [expr {$x_sink + 1.09}] [expr {$pd_b_y1 - 0.2}]

    # pd: pull-down gates on a metal3 riser that crosses vcasc, vdd_sw,
    # sw_gate and pd_b up to the pin
    set pd_y [expr {$ys + $pin / 2.0}]
    set goff_stack [expr {$yg - $off_pad_hi - 0.7}]
    set voff_stack [expr {$yv + $off_pad_hi + 0.7}]
    block::rect metal1 [expr {$xo - 0.3}] $goff_stack [expr {$xo + 0.3}] [expr {$yg - $off_pad_lo}]
    block::rect metal1 [expr {$xo - 0.3}] [expr {$yv + $off_pad_lo}] [expr {$xo + 0.3}] $voff_stack
    foreach y [list $goff_stack $voff_stack $pd_y] {apply $stack $xo $y}
    block::rect metal3 [expr {$xo - 0.5}] [expr {$voff_stack - 0.5}] [expr {$xo + 0.5}] [expr {$pd_y + 0.5}]

    # Guard ring and tap strip between the rows
    set ring_y0 [expr {$bus / 2.0}]
    block::tap mvpsubdiff $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring}]
    block::tap mvpsubdiff $ring_x0 [expr {$ring_y1 - $ring}] $ring_x1 $ring_y1
    block::tap mvpsubdiff $ring_x0 $ring_y0 [expr {$ring_x0 + $ring}] $ring_y1
    block::tap mvpsubdiff [expr {$ring_x1 - $ring}] $ring_y0 $ring_x1 $ring_y1
    block::tap mvpsubdiff $ring_x0 $ym [expr {$x1 + 0.5}] [expr {$ym + $ring}]

    # Switch n-well and its n-tap ring to vdd, tied along the top under the
    # bus, with Msw_off inside. The right side has no metal1, so that the
    # sw_gate bar and the pd_b strap can cross it.
    set tap_x1 [expr {$xh + $finger_hx + $tap_gap + $ring}]
    block::rect nwell [expr {$ring_x0 - $well_in}] $well_y0 [expr {$tap_x1 + $well_in}] [expr {$tap_y1 + $well_in}]
    block::tap mvnsubdiff $ring_x0 $tap_y0 $tap_x1 [expr {$tap_y0 + $ring}]
    block::tap mvnsubdiff $ring_x0 [expr {$tap_y1 - $ring}] $tap_x1 $tap_y1
    block::tap mvnsubdiff $ring_x0 $tap_y0 [expr {$ring_x0 + $ring}] $tap_y1
    set side_x [expr {$tap_x1 - $ring / 2.0}]
    foreach layer {mvnsubdiff locali} {
        block::rect $layer [expr {$tap_x1 - $ring}] $tap_y0 $tap_x1 $tap_y1
    }
    block::rect mvnsubdiffcont [expr {$side_x - 0.085}] [expr {$tap_y0 + 0.9}] [expr {$side_x + 0.085}] [expr {$tap_y1 - 0.9}]
    set tie_y [expr {$tap_y1 - $ring / 2.0}]
    block::rect via1 [expr {$ring_x0 + 0.9}] [expr {$tie_y - 0.13}] [expr {$tap_x1 - 0.9}] [expr {$tie_y + 0.13}]

    # Pins
    array unset ::pins $cell,*
    set pin_list [list \
        gate 0 [expr {$yf - $pin / 2.0}] $join_x1 [expr {$yf + $pin / 2.0}] metal2 \
        vcasc [expr {$x1 + 0.3}] [expr {$vcasc_y - $pin / 2.0}] $width [expr {$vcasc_y + $pin / 2.0}] metal2 \
        vss 0 [expr {$ym - 0.1}] [expr {$ring_x0 + $ring}] [expr {$ym + $ring + 0.1}] metal2 \
        vdd_sw [expr {$width - $pin}] $sw_y $width [expr {$sw_y + 2.0}] metal2 \
        pd [expr {$xo - 0.5}] [expr {$pd_y - $pin / 2.0}] $width [expr {$pd_y + $pin / 2.0}] metal2 \
        pd_b [expr {$x_sink + 0.71}] $pd_b_y0 $width $pd_b_y1 metal2 \
        vdd 0 $top $width $height metal4 \
        vout 0 0 $width $bus metal4]
    foreach {net px1 py1 px2 py2 layer} $pin_list {
        if {$layer eq "metal2"} {
            block::rect metal2 $px1 $py1 $px2 $py2
        }
        if {$net in {gate vss}} {
            block::rect via1 [expr {$px2 - 0.5}] [expr {$py1 + 0.1}] [expr {$px2 - 0.1}] [expr {$py2 - 0.1}]
        }
        block::pin $cell $net $layer $px1 $py1 $px2 $py2
    }

    # Internal nets named for probes
    set mid_y [expr {($yf + $yc) / 2.0}]
    box values [format %.3fum [expr {$x0 + 1.0}]] [format %.3fum [expr {$mid_y - 0.5}]] \
        [format %.3fum [expr {$x0 + 2.0}]] [format %.3fum [expr {$mid_y + 0.5}]]
    label mid c metal2
    box values [format %.3fum [expr {$x1 + 0.2}]] [format %.3fum $sw_bar_y0] \
        [format %.3fum [expr {$x1 + 0.6}]] [format %.3fum [expr {$sw_bar_y0 + $bar}]]
    label sw_gate c metal1

    block::save $cell $width $height
    units {*}[lrange $saved_units 0 0]
}
