# Drawing helpers for the block scripts, all in um

namespace eval block {}

proc block::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Substrate tap strip to vss, contacted along its middle
proc block::tap {diffusion x1 y1 x2 y2} {
    foreach layer [list $diffusion locali metal1] {rect $layer $x1 $y1 $x2 $y2}
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        set contact [list [expr {$x1 + 0.9}] [expr {$c - 0.085}] [expr {$x2 - 0.9}] [expr {$c + 0.085}]]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        set contact [list [expr {$c - 0.085}] [expr {$y1 + 0.9}] [expr {$c + 0.085}] [expr {$y2 - 0.9}]]
    }
    foreach layer [list ${diffusion}cont viali] {rect $layer {*}$contact}
}

# Empty cell to draw in, in um; gives back the units to restore
proc block::fresh {cell} {
    set saved [units]
    units microns
    load $cell
    box values -1000um -1000um 1000um 1000um
    select area *,subcell,labels
    delete
    select clear
    return $saved
}

# MIM top plates joined up each column of slots and on to the bar at bar_y1.
# slots names an array of unit corners keyed column,row.
proc block::join_plates {slots side pitch_y plate_in top_in stub bar_y1} {
    upvar 1 $slots slot
    foreach key [array names slot] {
        lassign [split $key ,] column row
        lassign $slot($key) x y
        set cx [expr {$x + $plate_in + $side / 2.0}]
        set plate_top [expr {$y + $plate_in + $side - $top_in}]
        if {[info exists slot($column,[expr {$row + 1}])]} {
            set next [expr {$y + $pitch_y + $plate_in + $top_in}]
        } else {
            set next $bar_y1
        }
        rect metal4 [expr {$cx - $stub / 2.0}] [expr {$plate_top - 1.0}] [expr {$cx + $stub / 2.0}] [expr {$next + 1.0}]
    }
}

# Port label, with its shape kept for the level above
proc block::pin {cell net layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net c $layer
    set coords [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000) / 1000.0}}]
    set ::pins($cell,$net) [list {*}$coords $layer]
}

# Outline for the level above, then the cell and its generated devices into build/mag
proc block::save {cell width height} {
    set ::bbox($cell) [lmap v [list 0 0 $width $height] {expr {round($v * 1000) / 1000.0}}]
    file mkdir build/mag
    set children [cellname list children $cell]
    foreach child $children {
        cellname filepath $child build/mag
    }
    cellname filepath $cell build/mag
    writeall force $cell {*}$children
}
