# Atarail native pass arrays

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

    # Wiring
    set bar 1.0           ;# gate and vcasc bars on metal1, carry only gate charge
    set ring 0.6          ;# guard ring and tap strip width
    set ring_space 0.29   ;# metal1 space from the bars to ring and tap, above the wide-metal rule
    set edge 1.0          ;# pins reach this far past the ring to the cell edge
    set pin 1.0           ;# gate, vcasc and vss pins on metal2, signal current only
    set plate_gap 1.0     ;# space between the vdd, mid and vout plates on metal2
    set via_end 0.6       ;# via rows stop this far short of a plate edge at the row centre
    # The vdd and vout buses are metal2, metal3 and metal4 in parallel along
    # the full cell, 8 um high. Hand figure from the vdd pin to the cascode
    # drains, with the kit's sheet and via figures (vout to the follower sources
    # is the same within 0.01 ohm):
    #   bus, 151.5 um fed at one end, load spread along it:
    #     1/(1/125 + 1/47 + 1/47) = 19.8 mohm/sq, 151.5/8 = 18.9 sq, 0.375/2 = 0.19 ohm
    #   metal2 plate, 143 um wide, at most 2.6 um from bus to vias: 0.002 ohm
    #   via1, 80 drain stripes x 17 cuts at 4.5 ohm: 0.003 ohm
    #   metal1 stripes, 0.32 um x 12.5 um with the current spread along them:
    #     0.125 x 12.5/0.32 / 3 = 1.6 ohm each, 80 in parallel 0.02 ohm
    #   mcon, 80 stripes x 34 cuts at 9.3 ohm: 0.003 ohm
    #   total 0.22 ohm, or 0.03 ohm where the level above lands along the bus.
    # A trial extraction with wire resistance gave 0.31 ohm on average from the
    # vout pin to the follower sources, more than this figure, still under 0.5.
    # Current density at 10 mA against the kit's limits at 90 C: bus metal2
    # alone 1.25 mA/um (2.8), an inner stripe 0.125 mA in 0.23 um at its narrowest, 0.54 mA/um
    # (2.8), 7 uA a via1 cut (290), 4 uA an mcon (360), 1.4 uA for each of the
    # 7182 via2 cuts of a bus (480).
    set bus 8.0

    # Generator geometry
    set pitch [expr {$unit_l + 0.29}]
    set unit_hx [expr {$unit_nf * $pitch / 2.0 + 0.145}]
    set catch_hx [expr {$pitch / 2.0 + 0.145}]
    set stripe_hy [expr {$unit_w / 2.0}]
    set pad_in [expr {$unit_w / 2.0 + 0.16}]
    set catch_pad_lo [expr {$catch_w / 2.0 + 0.39}]
    set catch_pad_hi [expr {$catch_w / 2.0 + 0.16}]

    # Floorplan
    set ring_x0 $edge
    set join_x0 [expr {$ring_x0 + $ring + 0.8}]
    set join_x1 [expr {$join_x0 + $bar}]
    set x0 [expr {$join_x1 + 0.6}]
    set unit_step [expr {2 * $unit_hx + $unit_gap}]
    set x1 [expr {$x0 + $unit_count * 2 * $unit_hx + ($unit_count - 1) * $unit_gap}]
    set xk [expr {$x1 + $catch_gap + $catch_hx}]
    set ring_x1 [expr {$xk + 1.1 + $ring_space + $ring}]
    set width [expr {$ring_x1 + $edge}]
    set bar_reach [expr {$pad_in + $bar + $ring_space}]
    set yf [expr {$bus / 2.0 + $ring + $bar_reach}]
    set ym [expr {$yf + $bar_reach}]
    set yc [expr {$ym + $ring + $bar_reach}]
    set top_reach [expr {$stripe_hy + 0.63}]
    set yk [expr {$yc + $plate_gap / 2.0 + $catch_w / 2.0}]
    set height [expr {$yc + $top_reach + $ring / 2.0 + $bus / 2.0}]

    # Drawing helpers
    # Every device's bounding box starts 0.44 um below its channel, at the
    # bottom gate contact, also with topc 0, where the box is not centred.
    set place {{name xc yc args} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt $name {*}$args
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        move to [format %.3fum [expr {$xc - ($bx2 - $bx1) / 2.0}]] [format %.3fum $yc]
        select clear
    }}

    # Fresh cell
    set saved_units [block::fresh $cell]

    # Cascode row (top) and follower row (bottom)
    # The cascode gates are contacted at the bottom only, so that no vcasc metal
    # runs under the vdd plate. One-ended poly adds about 2.5 ohm to a dc bias.
    set unit_hy [expr {$unit_w / 2.0 + 0.44}]
    for {set i 0} {$i < $unit_count} {incr i} {
        set xu [expr {$x0 + $unit_hx + $i * $unit_step}]
        apply $place Mc[expr {$i + 1}] $xu [expr {$yc - $unit_hy}] \
            w $unit_w l $unit_l nf $unit_nf guard 0 topc 0
        apply $place Mf[expr {$i + 1}] $xu [expr {$yf - $unit_hy}] \
            w $unit_w l $unit_l nf $unit_nf guard 0
    }

    # Catch-up device, gate contact at the bottom only
    apply $place Mcatch $xk [expr {$yk - $catch_w / 2.0 - 0.44}] \
        w $catch_w l $unit_l nf 1 guard 0 topc 0

    # Stripe vias: outer stripes (even) are sources, inner stripes drains
    set via_lo [expr {-$stripe_hy + 0.15}]
    set via_hi [expr {$stripe_hy - 0.15}]
    for {set i 0} {$i < $unit_count} {incr i} {
        set xs0 [expr {$x0 + $i * $unit_step + 0.145}]
        for {set k 0} {$k <= $unit_nf} {incr k} {
            set xs [expr {$xs0 + $k * $pitch}]
            block::rect metal1 [expr {$xs - 0.16}] [expr {$yf + $via_lo}] [expr {$xs + 0.16}] [expr {$yf + $via_hi}]
            block::rect metal1 [expr {$xs - 0.16}] [expr {$yc + $via_lo}] [expr {$xs + 0.16}] [expr {$yc + $via_hi}]
            if {$k % 2 == 0} {
                block::rect via1 [expr {$xs - 0.13}] [expr {$yf + $via_lo}] [expr {$xs + 0.13}] [expr {$yf - $via_end}]
                block::rect via1 [expr {$xs - 0.13}] [expr {$yc + $via_lo}] [expr {$xs + 0.13}] [expr {$yc - $via_end}]
            } else {
                block::rect via1 [expr {$xs - 0.13}] [expr {$yf + $via_end}] [expr {$xs + 0.13}] [expr {$yf + $via_hi}]
                block::rect via1 [expr {$xs - 0.13}] [expr {$yc + $via_end}] [expr {$xs + 0.13}] [expr {$yc + $via_hi}]
            }
        }
    }
    set xd [expr {$xk + $pitch / 2.0}]
    block::rect metal1 [expr {$xd - 0.16}] [expr {$yk - $catch_w / 2.0 + 0.1}] [expr {$xd + 0.16}] [expr {$yk + $catch_w / 2.0 - 0.1}]
    block::rect via1 [expr {$xd - 0.13}] [expr {$yk - $catch_w / 2.0 + 0.1}] [expr {$xd + 0.13}] [expr {$yk + $catch_w / 2.0 - 0.1}]

    # Plates on metal2
    set top [expr {$height - $bus}]
    block::rect metal2 $x0 0 $x1 [expr {$yf - $plate_gap / 2.0}]
    block::rect metal2 $x0 [expr {$yf + $plate_gap / 2.0}] $x1 [expr {$yc - $plate_gap / 2.0}]
    block::rect metal2 $x0 [expr {$yc + $plate_gap / 2.0}] $width $height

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

    # Guard ring and tap strip between the rows
    set ring_y0 [expr {$bus / 2.0}]
    set ring_y1 [expr {$yc + $top_reach + $ring}]
    block::tap mvpsubdiff $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring}]
    block::tap mvpsubdiff $ring_x0 [expr {$ring_y1 - $ring}] $ring_x1 $ring_y1
    block::tap mvpsubdiff $ring_x0 $ring_y0 [expr {$ring_x0 + $ring}] $ring_y1
    block::tap mvpsubdiff [expr {$ring_x1 - $ring}] $ring_y0 $ring_x1 $ring_y1
    block::tap mvpsubdiff $ring_x0 $ym [expr {$x1 + 0.5}] [expr {$ym + $ring}]

    # Pins
    array unset ::pins $cell,*
    set pin_list [list \
        gate 0 [expr {$yf - $pin / 2.0}] $join_x1 [expr {$yf + $pin / 2.0}] metal2 \
        vcasc [expr {$x1 + 0.3}] [expr {$vcasc_y - $pin / 2.0}] $width [expr {$vcasc_y + $pin / 2.0}] metal2 \
        vss 0 [expr {$ym - 0.1}] [expr {$ring_x0 + $ring}] [expr {$ym + $ring + 0.1}] metal2 \
        vdd 0 $top $width $height metal4 \
        vout 0 0 $width $bus metal4]
    foreach {net px1 py1 px2 py2 layer} $pin_list {
        if {$layer eq "metal2"} {
            block::rect metal2 $px1 $py1 $px2 $py2
        }
        if {$layer eq "metal2" && $net ne "vcasc"} {
            block::rect via1 [expr {$px2 - 0.5}] [expr {$py1 + 0.1}] [expr {$px2 - 0.1}] [expr {$py2 - 0.1}]
        }
        block::pin $cell $net $layer $px1 $py1 $px2 $py2
    }

    block::save $cell $width $height
    units {*}[lrange $saved_units 0 0]
}
