# Drawing helpers for the channel's small cells

namespace eval cells {}

# Wire a stack of series fingers by its ends only
# The generator leaves every finger's contacts apart, so E becomes the first
# contact and O the last, and the inner contacts stay on the stack's own
# inner nodes.
proc cells::stack {name} {
    set info $::draw::device($name)
    set contacts [lsort -real [concat [dict get $info E] [dict get $info O]]]
    dict set ::draw::device($name) E [list [lindex $contacts 0]]
    dict set ::draw::device($name) O [list [lindex $contacts end]]
}

# Place a row of devices left to right, flipped or upright
proc cells::place {rownumber yc x gap names {flip 0}} {
    foreach name $names {
        draw::mos $name $rownumber $x $yc $flip
        set x [expr {[lindex [dict get $::draw::device($name) box] 2] + $gap}]
    }
}

# Metal1 straps from a device's contacts straight to a rail at height y
proc cells::drop {name kind y} {
    set info $::draw::device($name)
    set yc [dict get $info yc]
    foreach x [dict get $info $kind] {
        draw::rect m1 [expr {$x - 0.11}] [expr {min($y, $yc)}] [expr {$x + 0.11}] [expr {max($y, $yc)}]
    }
}

# Supply rail: a tap strip with Metal1 and Metal3 over it, joined by
# stacked vias at about the given pitch
# The strip stops a well margin short of the ends, so that an n-well drawn
# around it ends with the metal. Each via's centre is snapped first: a centre
# half a grid step off rounds its two edges apart, and Magic writes no cut
# into a via 5 nm too narrow.
proc cells::rail {name rownumber kind x1 x2 y pitch} {
    draw::tap $name $rownumber $kind [expr {$x1 + 0.31}] [expr {$x2 - 0.31}] $y {}
    set yc [expr {$y + 0.15}]
    draw::rect m1 $x1 $y $x2 [expr {$y + 0.3}]
    draw::rect m3 $x1 $y $x2 [expr {$y + 0.3}]
    set count [expr {max(1, int(($x2 - $x1 - 0.6) / $pitch))}]
    set step [expr {($x2 - $x1 - 0.6) / $count}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [draw::snap [expr {$x1 + 0.3 + $i * $step}]]
        draw::via1h $x $yc
        draw::via2 $x $yc
        draw::rect m2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# Height of a net's trunk in a channel
proc cells::trunky {trunks number} {
    foreach {channelnumber yt left right} $trunks {
        if {$channelnumber == $number} {return $yt}
    }
    error "no trunk in channel $number"
}

# Lead a net on Metal4 from height y to a cell edge, where it is labelled;
# returns the pin
proc cells::lead {name x y yedge} {
    set inner [expr {$yedge > $y ? $yedge - 0.15 : $yedge + 0.15}]
    draw::vertical $x $y $inner
    pin $name m4 $x $inner
    list $name m4 [draw::snap $x] [draw::snap $inner]
}

# Port label on a layer at a point
proc cells::pin {name layer x y} {
    set x [draw::snap $x]
    set y [draw::snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Top plate of a MIM capacitor led east to a TopVia1 on its own Metal5
# island; returns the via's centre
proc cells::tab {x y size} {
    set plate [expr {$size + 1.2}]
    set yt [expr {$y + $plate / 2.0}]
    set xt [expr {$x + $plate + 1.6}]
    draw::rect m6 [expr {$x + $plate - 0.9}] [expr {$yt - 0.82}] [expr {$xt + 0.82}] [expr {$yt + 0.82}]
    draw::topvia $xt $yt
    list $xt $yt
}

# Size of the top cell, printed
proc cells::report {cell} {
    select top cell
    lassign [box values] left bottom right top
    puts [format "%s: cell is %.2f x %.2f um, from (%.2f, %.2f) to (%.2f, %.2f)" $cell \
        [expr {$right - $left}] [expr {$top - $bottom}] $left $bottom $right $top]
    list $left $bottom $right $top
}
