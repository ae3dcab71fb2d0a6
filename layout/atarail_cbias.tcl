# Atarail vcasc filter

source [file join [file dirname [info script]] block.tcl]

proc atarail_cbias_draw {} {
    set cell atarail_cbias

    # Devices
    set res_count 5       ;# 5 x 60 kohm = 300 kohm from vdd, sets the vcasc drop with ib_casc
    set res_l 126.3       ;# 60 kohm each on the 0.69 um variant
    set res_dummies 1     ;# one dummy bar at each end, tied to vss
    set cap_count 20      ;# 20 x 1.66 pF = 33 pF, RC of 10 us with the chain
    set cap_side 28.7     ;# as in the schematic
    set cap_rows 4        ;# four units span the resistor row, more units add columns
    set cap_gap 1.2       ;# generator's own space between units

    # Wiring
    set ring 0.6          ;# resistor guard ring width
    set ring_space 1.0    ;# resistor bars and contacts to the guard ring
    set edge 1.0          ;# vdd pin reaches this far past the ring to the cell edge
    set cage 3.0          ;# vss metal4 ring on three sides of the MIM array, lands the vss pin
    set cage_space 1.0    ;# ring to top plate space, well above the 0.4 um wide-metal rule
    set bar 2.0           ;# vcasc bar on metal4 along the top edge, bias current only
    set stub 10.0         ;# metal4 joins between top plates, well inside the plates
    # vdd and vcasc sit at opposite ends of the 130 um row, and the array's
    # bottom plates are one metal3 sheet on vss. Metal5 is left empty, and the
    # level above must keep vdd off it over this cell.

    # Generator geometry
    set bar_pitch [expr {0.69 + 0.48}]   ;# bar width plus the generator's poly space
    set pad_half 0.295                   ;# metal1 contact pad at each bar end
    set pad_lo 2.135                     ;# pad runs from this far inside the bar end
    set pad_hi 0.03
    set plate_in 0.2                     ;# bottom plate past the capm edge
    set top_in 0.195                     ;# top plate metal4 inside the capm edge

    set bars [expr {$res_count + 2 * $res_dummies}]

    # Fresh cell
    set saved_units [block::fresh $cell]

    # Resistor row
    set rx [expr {$ring + $ring_space}]
    set ry [expr {$edge + $ring + $ring_space}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 R1 l $res_l nx $bars guard 0
    select cell R1
    lassign [box values] bx1 by1 bx2 by2
    move to [format %.3fum $rx] [format %.3fum $ry]
    select clear
    set res_top [expr {$ry + $by2 - $by1}]
    set res_right [expr {$rx + $bx2 - $bx1}]
    set ring_x1 [expr {$res_right + $ring_space + $ring}]
    set ring_y1 [expr {$res_top + $ring_space + $ring}]

    # Chain: vdd at the bottom of the first bar, up and down to vcasc
    set pad_bottom [list [expr {$ry + $pad_hi}] [expr {$ry + $pad_lo}]]
    set pad_top [list [expr {$res_top - $pad_lo}] [expr {$res_top - $pad_hi}]]
    for {set i 0} {$i < $bars} {incr i} {
        set xb($i) [expr {$rx + 0.345 + $i * $bar_pitch}]
    }
    set first $res_dummies
    set last [expr {$res_dummies + $res_count - 1}]
    for {set i $first} {$i < $last} {incr i} {
        if {($i - $first) % 2 == 0} {set pads $pad_top} else {set pads $pad_bottom}
        block::rect metal1 [expr {$xb($i) - $pad_half}] [lindex $pads 0] [expr {$xb([expr {$i + 1}]) + $pad_half}] [lindex $pads 1]
    }
    if {($last - $first) % 2 == 0} {set vcasc_pads $pad_top} else {set vcasc_pads $pad_bottom}

    # Dummies to the ring
    for {set i 0} {$i < $res_dummies} {incr i} {
        foreach pads [list $pad_bottom $pad_top] {
            block::rect metal1 0 [lindex $pads 0] [expr {$xb($i) + $pad_half}] [lindex $pads 1]
            set j [expr {$bars - 1 - $i}]
            block::rect metal1 [expr {$xb($j) - $pad_half}] [lindex $pads 0] $ring_x1 [lindex $pads 1]
        }
    }

    # Guard ring
    block::tap psubdiff 0 $edge $ring_x1 [expr {$edge + $ring}]
    block::tap psubdiff 0 [expr {$ring_y1 - $ring}] $ring_x1 $ring_y1
    block::tap psubdiff 0 $edge $ring $ring_y1
    block::tap psubdiff [expr {$ring_x1 - $ring}] $edge $ring_x1 $ring_y1

    # vdd down to the bottom edge
    set x $xb($first)
    block::rect via1 [expr {$x - 0.13}] [expr {$ry + 0.3}] [expr {$x + 0.13}] [expr {$ry + 1.8}]
    block::rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$ry + 2.0}]

    # MIM array, filled a column at a time
    set sheet_x0 [expr {$ring_x1 - $ring}]
    set cage_x0 [expr {$ring_x1 + 1.5}]
    set ax [expr {$cage_x0 + $cage + $cage_space}]
    set ay [expr {$cage + $cage_space}]
    for {set i 0} {$i < $cap_count} {incr i} {
        set name C[expr {$i + 1}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_side l $cap_side nx 1 ny 1
        select cell $name
        lassign [box values] cx1 cy1 cx2 cy2
        set pitch_x [expr {$cx2 - $cx1 + $cap_gap}]
        set pitch_y [expr {$cy2 - $cy1 + $cap_gap}]
        set column [expr {$i / $cap_rows}]
        set row [expr {$i % $cap_rows}]
        set x [expr {$ax + $column * $pitch_x}]
        set y [expr {$ay + $row * $pitch_y}]
        move to [format %.3fum $x] [format %.3fum $y]
        select clear
        set slot($column,$row) [list $x $y]
    }
    set columns [expr {($cap_count + $cap_rows - 1) / $cap_rows}]
    set array_x2 [expr {$ax + $columns * $pitch_x - $cap_gap}]
    set array_y2 [expr {$ay + min($cap_rows, $cap_count) * $pitch_y - $cap_gap}]
    set width [expr {$array_x2 + $cage_space + $cage}]
    set bar_y1 [expr {max($array_y2 + 0.55, $ring_y1 + 1.0)}]
    set height [expr {$bar_y1 + $bar}]

    # Top plates joined up each column and along the vcasc bar
    set x $xb($last)
    block::rect metal4 [expr {$x - 1.0}] $bar_y1 $width $height
    block::join_plates slot $cap_side $pitch_y $plate_in $top_in $stub $bar_y1

    # vcasc from the last bar up to the bar
    set x $xb($last)
    block::rect via1 [expr {$x - 0.13}] [expr {$res_top - 1.8}] [expr {$x + 0.13}] [expr {$res_top - 0.3}]
    block::rect metal2 [expr {$x - 1.0}] [expr {$res_top - 2.0}] [expr {$x + 1.0}] $height
    block::rect metal3 [expr {$x - 1.0}] $bar_y1 [expr {$x + 1.0}] $height
    block::rect via2 [expr {$x - 0.9}] [expr {$bar_y1 + 0.2}] [expr {$x - 0.2}] [expr {$height - 0.2}]
    block::rect via3 [expr {$x + 0.2}] [expr {$bar_y1 + 0.2}] [expr {$x + 0.9}] [expr {$height - 0.2}]

    # Bottom plate sheet, vss ring, and the tie to the resistor guard ring
    block::rect metal3 $sheet_x0 0 $width $height
    set ring_top [expr {$bar_y1 - $cage_space}]
    foreach side [list \
            [list $cage_x0 0 $width $cage] \
            [list $cage_x0 0 [expr {$cage_x0 + $cage}] $ring_top] \
            [list [expr {$width - $cage}] 0 $width $ring_top]] {
        lassign $side x1 y1 x2 y2
        block::rect metal4 $x1 $y1 $x2 $y2
        block::rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    block::rect metal2 $sheet_x0 [expr {$edge + 1.0}] [expr {$cage_x0 - 0.2}] [expr {$ring_y1 - 1.0}]
    block::rect via1 [expr {$sheet_x0 + 0.1}] [expr {$edge + 1.1}] [expr {$sheet_x0 + 0.5}] [expr {$ring_y1 - 1.1}]
    block::rect via2 [expr {$sheet_x0 + 1.0}] [expr {$edge + 1.1}] [expr {$cage_x0 - 0.3}] [expr {$ring_y1 - 1.1}]

    # Pins
    array unset ::pins $cell,*
    set x $xb($first)
    foreach {net px1 py1 px2 py2 layer} [list \
            vdd [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $edge metal2 \
            vcasc [expr {$xb($last) - 1.0}] $bar_y1 $width $height metal4 \
            vss $cage_x0 0 $width $cage metal4] {
        block::pin $cell $net $layer $px1 $py1 $px2 $py2
    }

    block::save $cell $width $height
    units {*}[lrange $saved_units 0 0]
}
