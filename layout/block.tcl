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
