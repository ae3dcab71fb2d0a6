# Atarail core: amplifier, pass arrays, gate capacitor and vcasc filter in one cell

set here [file dirname [file normalize [info script]]]
foreach block {atarail_ea atarail_pass atarail_cgate atarail_cbias} {
    source [file join $here $block.tcl]
    ${block}_draw
}

# Floorplan
# The amplifier, the pass arrays and the vcasc filter stand in one row, the
# first two under the vdd rail and the filter under the switched rail vdd_sw,
# with the gate capacitor under the amplifier and the arrays. The gate rises
# between the amplifier and the arrays, vcasc between the arrays and the
# filter, so neither runs beside a vdd or vdd_sw strap. vdd_sw, pd and pd_b
# leave the arrays above the end of the vcasc riser.
set gap_left 6.0     ;# amplifier to arrays: gate riser and a vss riser
set gap_right 5.0    ;# arrays to filter: pd, pd_b, vcasc and vdd_sw risers
set channel 4.0      ;# amplifier to gate capacitor: the gate's via stack
set rail 1.4         ;# vdd rail along the top, bias currents only
set bus 3.0          ;# vss bus along the bottom and up the right side
set riser 1.0        ;# signal risers on metal2 and metal3

# Placement and pins, in the core's um
proc place {cell x y {orient ""}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$orient eq ""} {getcell $cell} else {getcell $cell $orient}
    select clear
    set ::placed($cell) [list $x $y $orient]
}

proc pin {cell net} {
    lassign $::pins($cell,$net) x1 y1 x2 y2 layer
    lassign $::bbox($cell) bx1 by1 bx2 by2
    lassign $::placed($cell) x y orient
    if {$orient eq "v"} {
        return [list [expr {$x + $x1 - $bx1}] [expr {$y + $by2 - $y2}] \
            [expr {$x + $x2 - $bx1}] [expr {$y + $by2 - $y1}] $layer]
    }
    return [list [expr {$x + $x1 - $bx1}] [expr {$y + $y1 - $by1}] \
        [expr {$x + $x2 - $bx1}] [expr {$y + $y2 - $by1}] $layer]
}

proc size {cell} {
    lassign $::bbox($cell) bx1 by1 bx2 by2
    return [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
}

interp alias {} rect {} block::rect

# metal2 up to metal4 on one square, cuts 0.2 um inside
proc stack {x1 y1 x2 y2} {
    foreach layer {metal2 metal3 metal4} {rect $layer $x1 $y1 $x2 $y2}
    foreach layer {via2 via3} {
        rect $layer [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

proc port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

lassign [size atarail_ea] ea_w ea_h
lassign [size atarail_pass] pass_w pass_h
lassign [size atarail_cgate] cgate_w cgate_h
lassign [size atarail_cbias] cbias_w cbias_h

# Heights below the top of the row, then the top itself so that the bus sits on y = 0
set cgate_drop [expr {$ea_h + $channel + $cgate_h}]
set bus_drop [expr {max($cgate_drop, $cbias_h + 5.0)}]
set top [expr {$bus_drop + $bus}]
set x_pass [expr {$ea_w + $gap_left}]
set x_cbias [expr {$x_pass + $pass_w + $gap_right}]
set y_cgate [expr {$top - $cgate_drop}]
set y_cbias [expr {$top - $cbias_h}]
set x_right [expr {$x_cbias + $cbias_w + 1.5}]
set width [expr {$x_right + $bus}]

# Fresh cell
load atarail_core
units microns
box values -1000um -1000um 2000um 2000um
select area *,subcell,labels
delete
select clear

place atarail_ea 0 [expr {$top - $ea_h}]
place atarail_pass $x_pass [expr {$top - $pass_h}]
place atarail_cgate 0 $y_cgate
place atarail_cbias $x_cbias $y_cbias v

# vdd rail over the amplifier and the arrays
# The 10 mA enter on the arrays' own vdd bus, so the rail carries bias currents only.
set x_pass_end [expr {$x_pass + $pass_w}]
rect metal2 0 $top $x_pass_end [expr {$top + $rail}]

# vdd_sw: the switched rail from the arrays' right edge, up the gap and along
# the top to the filter's top, clear of the vcasc riser below it
set xw1 [expr {$x_pass_end + $gap_right - $riser - 0.3}]
set xw2 [expr {$xw1 + $riser}]
lassign [pin atarail_pass vdd_sw] wx1 wy1 wx2 wy2
lassign [pin atarail_cbias vdd] px1 py1 px2 py2
rect metal2 $wx1 $wy1 $xw2 [expr {$wy1 + $rail}]
rect metal2 $xw1 $wy1 $xw2 [expr {$top + $rail}]
rect metal2 $xw1 $top $px2 [expr {$top + $rail}]

# pd: from the arrays' right edge up to the top edge
set xd1 [expr {$x_pass_end + 0.3}]
set xd2 [expr {$xd1 + $riser}]
lassign [pin atarail_pass pd] dx1 dy1 dx2 dy2
rect metal2 [expr {$dx2 - 1.0}] $dy1 $xd2 $dy2
rect metal2 $xd1 $dy1 $xd2 [expr {$top + $rail}]

# pd_b: below pd's pin, so its riser passes right of pd's
set xb1 [expr {$xd2 + 0.7}]
set xb2 [expr {$xb1 + $riser}]
lassign [pin atarail_pass pd_b] kx1 ky1 kx2 ky2
rect metal2 [expr {$kx2 - 1.0}] $ky1 $xb2 $ky2
rect metal2 $xb1 $ky1 $xb2 [expr {$top + $rail}]

# Gate: amplifier output, follower gates and the capacitor's top plates
set xg1 [expr {$ea_w + 1.5}]
set xg2 [expr {$xg1 + $riser}]
set y_stack [expr {$y_cgate + $cgate_h + 0.8}]
lassign [pin atarail_ea out] ox1 oy1 ox2 oy2
rect metal2 $ox1 $oy1 $xg2 $oy2
lassign [pin atarail_pass gate] gx1 gy1 gx2 gy2
rect metal2 $xg1 $gy1 [expr {$gx1 + 1.0}] $gy2
rect metal2 $xg1 $y_stack $xg2 $gy2
stack [expr {$xg1 - 0.2}] $y_stack [expr {$xg2 + 0.2}] [expr {$y_stack + 1.4}]
rect metal4 [expr {$xg1 - 0.2}] [expr {$y_cgate + $cgate_h - 1.0}] [expr {$xg2 + 0.2}] [expr {$y_stack + 1.4}]

# vss: amplifier and arrays onto the gate capacitor's bottom-plate sheet
# The sheet is one metal3 plate on vss under the whole capacitor, and its
# metal4 ring lands on the bus.
lassign [pin atarail_ea vss] sx1 sy1 sx2 sy2
rect metal2 0.7 [expr {$y_cgate + $cgate_h - 4.0}] 2.3 $sy2
rect via2 0.9 [expr {$y_cgate + $cgate_h - 3.8}] 2.1 [expr {$y_cgate + $cgate_h - 3.0}]
set xs1 [expr {$xg2 + 1.5}]
set xs2 [expr {$xs1 + $riser}]
lassign [pin atarail_pass vss] vx1 vy1 vx2 vy2
rect metal2 $xs1 $vy1 [expr {$vx1 + 1.0}] $vy2
rect via2 [expr {$xs1 + 0.2}] [expr {$vy1 + 0.2}] [expr {$xs2 - 0.2}] [expr {$vy2 - 0.2}]
rect metal3 $xs1 [expr {$y_cgate + $cgate_h - 0.5}] $xs2 $vy2

# vss bus under everything and up the right side to the filter's top plate ring
rect metal4 0 0 $width $bus
rect metal4 0 $bus $bus [expr {$y_cgate + 1.0}]
rect metal4 [expr {$cgate_w - $bus}] $bus $cgate_w [expr {$y_cgate + 1.0}]
rect metal4 $x_right 0 $width $top
lassign [pin atarail_cbias vss] bx1 by1 bx2 by2
rect metal4 [expr {$bx2 - 2.0}] $by1 $width $by2

# vcasc: the arrays' right end down and under the filter to its top-plate bar
set xv1 [expr {$x_pass + $pass_w + 1.5}]
set xv2 [expr {$xv1 + $riser}]
set yv1 [expr {$y_cbias - 3.5}]
set yv2 [expr {$y_cbias - 1.5}]
lassign [pin atarail_pass vcasc] cx1 cy1 cx2 cy2
rect metal2 [expr {$cx2 - 1.0}] $cy1 $xv2 $cy2
rect metal2 $xv1 $yv1 $xv2 $cy2
stack [expr {$xv1 - 0.2}] $yv1 [expr {$xv2 + 0.2}] [expr {$yv1 + 1.4}]
lassign [pin atarail_cbias vcasc] fx1 fy1 fx2 fy2
rect metal4 [expr {$xv1 - 0.2}] $yv1 [expr {$fx1 + 2.2}] $yv2
rect metal4 [expr {$fx1 + 0.2}] $yv1 [expr {$fx1 + 2.2}] [expr {$fy1 + 1.5}]

# vss shields on metal5 over both MIM arrays
# Without them the level above could run vdd over the capacitors: a vdd sheet
# over both gave 29.8 dB at 1 MHz. The shields land on the arrays' metal4 vss
# rings and add about 0.9 pF from the gate to vss, which is harmless.
proc shield_via {x1 y1 x2 y2} {
    rect via4 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}
set ring_top [expr {$y_cgate + $cgate_h - 3.0}]
rect metal5 0 $y_cgate $cgate_w [expr {$y_cgate + $cgate_h}]
shield_via 0 [expr {$y_cgate + 3.0}] $bus $ring_top
shield_via [expr {$cgate_w - $bus}] [expr {$y_cgate + 3.0}] $cgate_w $ring_top
shield_via 0 $y_cgate $cgate_w [expr {$y_cgate + $bus}]
rect metal5 $bx1 $y_cbias $width $top
shield_via [expr {$bx1 + $bus}] $by1 $width $by2
shield_via $x_right $y_cbias $width [expr {$top - $bus}]

# Ports
lassign [pin atarail_pass vdd] x1 y1 x2 y2
port vdd metal4 $x1 $y1 $x2 $y2
lassign [pin atarail_pass vout] x1 y1 x2 y2
port vout metal4 $x1 $y1 $x2 $y2
port vss metal4 0 0 $width $bus
foreach {net block_net} {vref inp fb inn ib ib} {
    lassign [pin atarail_ea $block_net] x1 y1 x2 y2
    port $net metal2 $x1 $y1 $x2 $y2
}
port gate metal2 $xg1 $y_stack $xg2 $gy2
port pd metal2 $xd1 $top $xd2 [expr {$top + $rail}]
port pd_b metal2 $xb1 $top $xb2 [expr {$top + $rail}]
port vcasc metal2 $xv1 $yv1 $xv2 $cy2

file mkdir build/gds
gds write build/gds/atarail_core.gds
puts "atarail_core: [format %.2f $width] x [format %.2f [expr {$top + $rail}]] um"
quit -noprompt
