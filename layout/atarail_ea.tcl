# Error amplifier atarail_ea, drawn from the kit's g5v0d10v5 generators

namespace eval atarail_ea {
    # Finger width, length and finger count of each generated device, dummies included
    variable sizes [dict create]
    dict set sizes bias   {nfet 25  2   16}   ;# Mtail 8, Mnbp 2, Mbias 2, Mnbc 2 fingers: tail W/L 100 for weak inversion at ss, -40 C, copies of ib at 1/4
    dict set sizes pair   {nfet 15  1.8 18}   ;# Minp, Minn 8 fingers each: W*L 216 for offset, W/L 67 for gm/Id near 19
    dict set sizes mirror {nfet 5   8   6}    ;# Mnmp, Mnmn 2 fingers each: L 8 for offset, W 10 keeps triode margin at 20 uA
    dict set sizes ncp    {nfet 10  1   1}    ;# low overdrive leaves room under the output
    dict set sizes ncn    {nfet 10  1   1}    ;# as ncp
    dict set sizes ncd    {nfet 1.5 12  1}    ;# weak diode leaves about 0.65 V across the mirror
    dict set sizes fold   {pfet 15  6   10}   ;# Mpsp, Mpsn 4 fingers each: long L for offset and flicker noise
    dict set sizes pbias  {pfet 15  6   2}    ;# Mpbd source copy at 1/4, Mpbn 5 uA into the vcn diode
    dict set sizes pcd    {pfet 4   6   1}    ;# weak diode leaves about 0.4 V across the sources
    dict set sizes pcp    {pfet 10  1   2}    ;# short L keeps the folding pole high
    dict set sizes pcn    {pfet 10  1   2}    ;# as pcp

    # Net of each source or drain stripe, left to right, then of each gate.
    # Every dummy has gate, source and drain on one net, so that LVS drops it.
    variable nets {
        bias   {{vss vss tail vss tail vss vbp vss ib vss vcp vss tail vss tail vss vss}
                {vss ib ib ib ib ib ib ib ib ib ib ib ib ib ib vss}}
        pair   {{tail tail foldp tail foldn tail foldn tail foldp tail foldp tail foldn tail foldn tail foldp tail tail}
                {tail inp inp inn inn inn inn inp inp inp inp inn inn inn inn inp inp tail}}
        mirror {{sinkn sinkn vss sinkp vss sinkn sinkn} {sinkn mirror mirror mirror mirror sinkn}}
        ncp    {{mirror sinkp} vcn}
        ncn    {{out sinkn} vcn}
        ncd    {{vss vcn} vcn}
        fold   {{vdd vdd foldp vdd foldn vdd foldn vdd foldp vdd vdd} {vdd vbp vbp vbp vbp vbp vbp vbp vbp vdd}}
        pbias  {{vbp vdd vcn} {vbp vbp}}
        pcd    {{vcp vdd} vcp}
        pcp    {{foldp mirror foldp} {vcp vcp}}
        pcn    {{foldn out foldn} {vcp vcp}}
    }

    # Centre of each device's diffusion and its gate pad rows (top, bottom).
    # PMOS sit in one n-well row on top, the pair under the folding pair on
    # the same centre line, the ib copies under the pair.
    variable places {
        bias   {21.465 14.7  1 0}
        mirror {68.015 4.7   1 0}
        ncd    {47.6   10.25 1 0}
        ncp    {76     17    1 0}
        ncn    {80     17    1 0}
        pair   {34.595 36.7  1 1}
        fold   {34.595 57.3  0 1}
        pbias  {74.635 57.3  0 1}
        pcd    {86.29  51.8  0 1}
        pcp    {92.435 54.8  0 1}
        pcn    {96.935 54.8  0 1}
    }

    variable device
}

proc atarail_ea::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc atarail_ea::rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# A via1 on a 0.23 um source stripe fails the one-direction metal1 overlap,
# so every via gets its own metal1 pad.
proc atarail_ea::via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Horizontal metal2 and vertical metal1 wires
proc atarail_ea::wire {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.23}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.23}]
}

proc atarail_ea::riser {x y1 y2 args} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.2}]
    foreach y $args {via $x $y}
}

# Device geometry
proc atarail_ea::stripe {name index} {
    variable device
    lassign $device($name) model w l nf x y
    return [expr {$x + ($index - $nf / 2.0) * ($l + 0.29)}]
}

proc atarail_ea::gate {name index} {
    variable device
    lassign $device($name) model w l nf x y
    return [expr {$x + ($index - ($nf - 1) / 2.0) * ($l + 0.29)}]
}

# Inner and outer edge of a gate pad row; side is 1 for top, -1 for bottom
proc atarail_ea::pad_row {name side} {
    variable device
    lassign $device($name) model w l nf x y
    if {$model eq "nfet"} {set gap 0.16; set outer 0.39} else {set gap 0.205; set outer 0.435}
    return [list [expr {$y + $side * ($w / 2.0 + $gap)}] [expr {$y + $side * ($w / 2.0 + $outer)}]]
}

proc atarail_ea::edge {name side} {
    variable device
    lassign $device($name) model w l nf x y
    return [expr {$y + $side * $w / 2.0}]
}

proc atarail_ea::place {name} {
    variable sizes
    variable places
    variable device
    lassign [dict get $sizes $name] model w l nf
    lassign [dict get $places $name] x y top bottom
    set device($name) [list $model $w $l $nf $x $y]

    # The generator centres the outline, which moves the device off the origin
    # when it has one row of gate pads.
    set shift [dict get {nfet,1,1 0 nfet,1,0 -0.155 pfet,0,1 0.18} $model,$top,$bottom]

    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${model}_g5v0d10v5 \
        w $w l $l nf $nf guard 0 topc $top botc $bottom]
    units microns
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap [expr {$y - $shift}]]um
    identify $name
}

# Metal2 strap across a device with a via on every stripe of one net
proc atarail_ea::strap {name net y x1 x2} {
    variable nets
    wire $y $x1 $x2
    set index 0
    foreach stripe_net [lindex [dict get $nets $name] 0] {
        if {$stripe_net eq $net} {via [stripe $name $index] $y}
        incr index
    }
}

# Metal1 bar over the gate pads first..last, widened outwards for vias
proc atarail_ea::bar {name side first last} {
    variable device
    set half [expr {[lindex $device($name) 2] / 2.0 - 0.02}]
    lassign [pad_row $name $side] inner outer
    rect metal1 [expr {[gate $name $first] - $half}] $inner \
        [expr {[gate $name $last] + $half}] [expr {$outer + $side * 0.4}]
}

# Gate pad joined to the outer stripe beside it (dummies and diodes)
proc atarail_ea::tie {name gate_index stripe_index side} {
    variable device
    set half [expr {[lindex $device($name) 2] / 2.0 - 0.02}]
    set x [stripe $name $stripe_index]
    set pad [gate $name $gate_index]
    lassign [pad_row $name $side] inner outer
    rect metal1 [expr {$x - 0.115}] [edge $name $side] [expr {$x + 0.115}] $outer
    if {$pad > $x} {
        rect metal1 [expr {$x - 0.115}] $inner [expr {$pad - $half + 0.1}] $outer
    } else {
        rect metal1 [expr {$pad + $half - 0.1}] $inner [expr {$x + 0.115}] $outer
    }
}

# Input gates: a via on each pad of one net, all onto one metal2 line
proc atarail_ea::gate_strap {name net side y x1 x2} {
    variable nets
    wire $y $x1 $x2
    lassign [pad_row $name $side] inner outer
    set index 0
    foreach gate_net [lindex [dict get $nets $name] 1] {
        if {$gate_net eq $net} {
            set x [gate $name $index]
            rect metal1 [expr {$x - 0.4}] $inner [expr {$x + 0.4}] [expr {$y + $side * 0.23}]
            via $x $y
        }
        incr index
    }
}

# Tap ring on the centre line x1 y1 x2 y2; metal1 and its contacts only on the
# listed sides, so that metal1 risers can cross the others
proc atarail_ea::ring {tap contact x1 y1 x2 y2 metal_sides} {
    set half 0.205
    rect $tap [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect $tap [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect $tap [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect $tap [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    set sides [dict create \
        bottom [list $x1 $y1 $x2 $y1] top [list $x1 $y2 $x2 $y2] \
        left [list $x1 $y1 $x1 $y2] right [list $x2 $y1 $x2 $y2]]
    dict for {side line} $sides {
        lassign $line ax ay bx by
        set horizontal [expr {$ay == $by}]
        rect locali [expr {$ax - 0.165}] [expr {$ay - 0.165}] [expr {$bx + 0.165}] [expr {$by + 0.165}]
        if {$horizontal} {
            rect $contact [expr {$ax + 0.5}] [expr {$ay - 0.085}] [expr {$bx - 0.5}] [expr {$ay + 0.085}]
        } else {
            rect $contact [expr {$ax - 0.085}] [expr {$ay + 0.5}] [expr {$bx + 0.085}] [expr {$by - 0.5}]
        }
        if {$side in $metal_sides} {
            rect metal1 [expr {$ax - 0.165}] [expr {$ay - 0.165}] [expr {$bx + 0.165}] [expr {$by + 0.165}]
            if {$horizontal} {
                rect viali [expr {$ax + 0.5}] [expr {$ay - 0.085}] [expr {$bx - 0.5}] [expr {$ay + 0.085}]
            } else {
                rect viali [expr {$ax - 0.085}] [expr {$ay + 0.5}] [expr {$bx + 0.085}] [expr {$by - 0.5}]
            }
        }
    }
}

proc atarail_ea::port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    set ::pins(atarail_ea,$net) [list [snap $x1] [snap $y1] [snap $x2] [snap $y2] $layer]
}

proc atarail_ea_draw {} {
    namespace eval atarail_ea {
        variable places
        if {"atarail_ea" in [cellname list allcells]} {cellname delete atarail_ea}
        cellname create atarail_ea
        load atarail_ea
        units microns

        foreach name [dict keys $places] {place $name}

        # Rails, rings and well. The vss ring's bottom side is at y = 1.0,
        # because at 0.9 its thick-oxide area left a slot just under 0.7 um to
        # the devices' (hvi.2a).
        set right 103.3
        rect metal1 0 0 $right 1.6
        rect metal2 0 0 $right 1.6
        rect via1 0.3 0.87 [expr {$right - 0.3}] 1.13
        rect metal1 0 65.0 $right 66.4
        rect metal2 0 65.0 $right 66.4
        rect via1 0.3 65.57 [expr {$right - 0.3}] 65.83
        rect nwell 0.265 48.0 103.035 66.14
        ring mvpsubdiff mvpsubdiffcont 0.8 1.0 102.5 45.605 {bottom left right}
        ring mvnsubdiff mvnsubdiffcont 0.8 48.535 102.5 65.605 {top left right}

        # The pair and the NMOS cascodes lie over 15 um from the ring (LU.2), so tap
        # rows run under the pair and above the cascodes, joined to the ring by locali.
        foreach {x1 x2 y} {0.8 53.6 28.215  73.0 102.5 23.015} {
            rect mvpsubdiff $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
            rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
            rect mvpsubdiffcont [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.7}] [expr {$y + 0.085}]
        }

        # Sources to the rails
        foreach name [dict keys $places] {
            set index 0
            foreach net [lindex [dict get $nets $name] 0] {
                set x [stripe $name $index]
                if {$net eq "vss"} {rect metal1 [expr {$x - 0.115}] 1.0 [expr {$x + 0.115}] [edge $name -1]}
                if {$net eq "vdd"} {rect metal1 [expr {$x - 0.115}] [edge $name 1] [expr {$x + 0.115}] 65.5}
                incr index
            }
        }

        # Dummies and diodes
        foreach {name gate_index stripe_index side} {
            bias 0 0 1  bias 15 16 1  pair 0 0 -1  pair 17 18 -1  mirror 0 0 1  mirror 5 6 1
            fold 0 0 -1  fold 9 10 -1  pbias 0 0 -1  pcd 0 0 -1  ncd 0 1 1
        } {
            tie $name $gate_index $stripe_index $side
        }

        # Input pair: ABBA ABBA pairs of fingers, both halves routed alike.
        # foldn runs one track higher than foldp all the way to the folding
        # pair, so the two drain routes have equal lengths and via counts.
        # Their channel tracks sit 2 um above the inp line to keep its
        # coupling to foldp low.
        set left_riser [expr {[stripe pair 0] - 1.145}]
        set right_riser [expr {[stripe pair 18] + 1.145}]
        gate_strap pair inp 1 44.93 0.2 [expr {[gate pair 16] + 0.4}]
        gate_strap pair inn -1 28.47 0.2 [expr {[gate pair 16] + 0.4}]
        strap pair tail 34.7 2.0 [stripe pair 18]
        foreach {net drain track level first last low_riser high_riser} [list \
            foldp 37.7 47.3 51.0 $left_riser [stripe pair 16] $left_riser 2.0 \
            foldn 38.6 48.2 51.9 [stripe pair 2] $right_riser $right_riser 67.19] {
            strap pair $net $drain $first $last
            riser $low_riser $drain $track $drain $track
            wire $track $low_riser $high_riser
            riser $high_riser $track $level $track $level
        }

        # Folding pair drains on to the cascode sources
        strap fold foldp 51.0 2.0 [stripe fold 8]
        strap pcp foldp 51.0 [stripe pcp 0] [stripe pcp 2]
        wire 51.0 [stripe fold 8] [stripe pcp 0]
        strap fold foldn 51.9 [stripe fold 4] 67.19
        strap pcn foldn 51.9 [stripe pcn 0] [stripe pcn 2]
        wire 51.9 67.19 [stripe pcn 0]

        # Tail, from the four Mtail pairs
        strap bias tail 6.0 2.0 [stripe bias 14]
        riser 2.0 6.0 34.7 6.0 34.7

        # ib: diode Mbias, gates of every copy, port
        bar bias 1 1 14
        rect metal1 [expr {[stripe bias 8] - 0.115}] [edge bias 1] [expr {[stripe bias 8] + 0.115}] 27.5
        via [gate bias 1] 27.63
        wire 27.63 0.2 [gate bias 1]

        # vbp: Mnbp drain to the folding gates and the Mpbd diode
        strap bias vbp 20.0 [stripe bias 6] 55.55
        riser 55.55 20.0 49.2 20.0
        bar fold -1 1 8
        bar pbias -1 0 1
        via 59.0 49.28
        via [gate pbias 0] 49.28
        wire 49.28 59.0 [gate pbias 0]

        # vcp: Mnbc drain to the cascode gates and the Mpcd diode
        strap bias vcp 22.0 [stripe bias 10] 56.55
        riser 56.55 22.0 46.4 22.0 46.4
        wire 46.4 56.55 88.0
        riser 88.0 46.4 49.2 46.4
        lassign [pad_row pcd -1] inner outer
        rect metal1 [expr {[stripe pcd 0] - 0.115}] $inner [expr {[gate pcn 1] + 0.48}] [expr {$outer - 0.4}]

        # vcn: Mpbn drain to the Mncd diode and the NMOS cascode gates
        strap pbias vcn 56.0 [stripe pbias 2] 82.0
        riser 82.0 56.0 22.5 56.0
        strap ncd vcn 10.25 [stripe ncd 1] 74.0
        riser 74.0 10.25 22.5 10.25
        lassign [pad_row ncp 1] inner outer
        rect metal1 73.85 $inner 82.15 [expr {$outer + 0.31}]

        # Mirror: Mnmp and Mnmn as BAAB between dummies
        bar mirror 1 1 4
        strap mirror sinkp 2.9 [stripe mirror 3] 94.0
        strap mirror sinkn 3.9 [stripe mirror 0] 95.0
        via 84.0 7.68
        wire 7.68 84.0 100.0

        # NMOS cascodes
        strap ncp mirror 13.0 [stripe ncp 0] 100.0
        strap ncp sinkp 15.0 [stripe ncp 1] 94.0
        strap ncn out 17.0 [stripe ncn 0] [expr {$right - 0.2}]
        strap ncn sinkn 19.0 [stripe ncn 1] 95.0
        riser 94.0 2.9 15.0 2.9 15.0
        riser 95.0 3.9 19.0 3.9 19.0

        # PMOS cascode drains down to the NMOS cascodes
        strap pcp mirror 53.5 [stripe pcp 1] 100.0
        strap pcn out 54.4 [stripe pcn 1] 101.0
        riser 100.0 7.68 53.5 7.68 13.0 53.5
        riser 101.0 17.0 54.4 17.0 54.4

        # Ports at the cell's edges
        port vss metal2 0 0 $right 1.6
        port vdd metal2 0 65.0 $right 66.4
        port inp metal2 0 44.7 0.6 45.16
        port inn metal2 0 28.24 0.6 28.7
        port ib metal2 0 27.4 0.6 27.86
        port out metal2 [expr {$right - 0.6}] 16.77 $right 17.23

        select top cell
        set ::bbox(atarail_ea) [lmap value [box values] {snap $value}]

        file mkdir build/mag
        foreach cell [concat atarail_ea [cellname list children atarail_ea]] {
            cellname filepath $cell [file normalize build/mag]
        }
        writeall force atarail_ea {*}[cellname list children atarail_ea]
    }
}
