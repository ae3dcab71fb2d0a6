# Atarail gate capacitor

source [file join [file dirname [info script]] block.tcl]

proc atarail_cgate_draw {} {
    set cell atarail_cgate

    # Devices
    set unit_count 14     ;# 14 x 1.79 pF = 25 pF, the gate's hold capacitor and dominant pole
    set unit_side 29.7    ;# near the generator's 30 um limit, fewest units for the area
    set columns 7         ;# two rows of seven, a long strip for one edge of the core
    set unit_gap 1.2      ;# generator's own space between units

    # Wiring
    set bar 2.0           ;# gate bar on metal4 along the top edge, carries only the gate charge
    set stub 10.0         ;# metal4 joins between top plates, well inside the plates
    set ring 3.0          ;# vss metal4 ring on three sides, lands the vss pin
    set ring_gap 1.0      ;# ring to top plate space, well above the 0.4 um wide-metal rule
    set bar_gap 0.55      ;# from a top row's bottom plate edge to the gate bar
    # The bottom plates are one metal3 sheet on vss. Metal5 is left to the
    # core, which lays a vss shield over this cell so that no vdd can run over
    # the top plates. The shield adds about 0.9 pF from the gate to vss in the
    # extracted core.

    # Generator geometry
    set plate_in 0.2      ;# bottom plate past the capm edge
    set top_in 0.195      ;# top plate metal4 inside the capm edge

    set rows [expr {($unit_count + $columns - 1) / $columns}]

    # Fresh cell
    set saved_units [block::fresh $cell]

    # Units, bottom row first
    set origin [expr {$ring + $ring_gap}]
    for {set i 0} {$i < $unit_count} {incr i} {
        set name C[expr {$i + 1}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit_side l $unit_side nx 1 ny 1
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set pitch_x [expr {$bx2 - $bx1 + $unit_gap}]
        set pitch_y [expr {$by2 - $by1 + $unit_gap}]
        set column [expr {$i % $columns}]
        set row [expr {$i / $columns}]
        set x [expr {$origin + $column * $pitch_x}]
        set y [expr {$origin + $row * $pitch_y}]
        move to [format %.3fum $x] [format %.3fum $y]
        select clear
        set slot($column,$row) [list $x $y]
    }

    # Outline
    set array_x2 [expr {$origin + $columns * $pitch_x - $unit_gap}]
    set array_y2 [expr {$origin + $rows * $pitch_y - $unit_gap}]
    set width [expr {$array_x2 + $ring_gap + $ring}]
    set bar_y1 [expr {$array_y2 + $bar_gap}]
    set height [expr {$bar_y1 + $bar}]

    # Top plates joined up each column and along the gate bar
    block::rect metal4 0 $bar_y1 $width $height
    block::join_plates slot $unit_side $pitch_y $plate_in $top_in $stub $bar_y1

    # Bottom plate sheet and vss ring
    block::rect metal3 0 0 $width $height
    set ring_top [expr {$bar_y1 - $ring_gap}]
    foreach side [list \
            [list 0 0 $width $ring] \
            [list 0 0 $ring $ring_top] \
            [list [expr {$width - $ring}] 0 $width $ring_top]] {
        lassign $side x1 y1 x2 y2
        block::rect metal4 $x1 $y1 $x2 $y2
        block::rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }

    # Pins
    array unset ::pins $cell,*
    foreach {net px1 py1 px2 py2 layer} [list \
            gate 0 $bar_y1 $width $height metal4 \
            vss 0 0 $width $ring metal4] {
        block::pin $cell $net $layer $px1 $py1 $px2 $py2
    }

    block::save $cell $width $height
    units {*}[lrange $saved_units 0 0]
}
