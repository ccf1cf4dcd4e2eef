# Drawing helpers for the core

namespace eval draw {
    variable sizes {}
    variable device
    variable row
    variable channel
    variable track 0.6
    variable used {}
}

# Note a wire of a net, and report any wire of another net on the same
# layer closer than the spacing rule; the kit's deck sees overlapping
# shapes of two nets as one, so a short would pass DRC and fail LVS
proc draw::claim {layer net x1 y1 x2 y2 {space 0.21}} {
    variable used
    foreach item $used {
        lassign $item other name a b c d
        if {$other ne $layer || $name eq $net} continue
        if {$x1 < $c + $space && $a < $x2 + $space && $y1 < $d + $space && $b < $y2 + $space} {
            puts [format "draw: %s and %s closer than %.2f um on %s at x %.2f to %.2f, y %.2f to %.2f" \
                $net $name $space $layer [expr {max($x1, $a)}] [expr {min($x2, $c)}] [expr {max($y1, $b)}] [expr {min($y2, $d)}]]
        }
    }
    lappend used [list $layer $net $x1 $y1 $x2 $y2]
}

# Metal2 or Metal3 wire of a net, noted
proc draw::wire {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    claim $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Snap to the 5 nm grid
proc draw::snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Vias, each with the least enclosure that the deck accepts
proc draw::via1 {x y} {
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 with both enclosures laid sideways, for contacts close to a gate pad
proc draw::via1h {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw::via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw::via3 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc draw::via4 {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopVia1 with a Metal5 and a TopMetal1 pad, and Via4 stacked under it
proc draw::topvia {x y {stack 1}} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    if {$stack} {via4 $x $y}
}

# Metal4 riser or link
proc draw::vertical {x y1 y2 {net ""}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    if {$net ne ""} {
        claim m4 $net [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    }
}

# Place a kit MOSFET by its left edge and the height of its contacts
# The generator's port labels give the contact pitch and the gate height.
# A flipped device has its gate contact below the channel, so its source
# and drain leave upwards and its gate downwards.
proc draw::mos {name rownumber x yc {flip 0}} {
    variable sizes
    variable device
    lassign [dict get $sizes $name] model w l nf split
    set finger [expr {$w / double($nf)}]
    box values [snap $x]um 0um [snap $x]um 0um
    magic::gencell sg13g2::$model $name w $finger l $l nf $nf m 1 \
        topc [expr {!$flip}] botc $flip guard 0 gate_ring 0 \
        conn_gates [expr {$nf > 1 && $split ne "split"}] \
        viasrc 0 viadrn 0 viagate 0 doports 1

    # Read the generated cell
    load [instance list celldef $name]
    box values 0 0 0 0
    select top cell
    lassign [box values] left bottom right top
    if {$nf == 1} {
        set names {D S G}
    } elseif {$split eq "split"} {
        set names {D0 S1 G0}
    } else {
        set names {D0 S1 G}
    }
    set labels {}
    foreach label $names {
        findlabel $label
        lappend labels [lrange [box values] 0 1]
    }
    load core

    # Move the contacts to height yc
    lassign $labels drain second gate
    set originy [expr {$yc - [lindex $drain 1]}]
    select cell $name
    move 0um [snap [expr {$originy + $bottom}]]um
    select clear
    set origin [expr {$x - $left}]
    set first [lindex $drain 0]
    set pitch [expr {[lindex $second 0] - $first}]
    set even {}
    set odd {}
    set contacts {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$origin + $first + $k * $pitch}]
        if {$k % 2} {lappend odd $xc} else {lappend even $xc}
        lappend contacts $xc
        if {$k < $nf} {lappend gates [expr {$xc + 0.5 * $pitch}]}
    }
    set middle [expr {$nf / 2}]
    dict set device($name) row $rownumber
    dict set device($name) E $even
    dict set device($name) O $odd
    dict set device($name) G [expr {$origin + $first + ($middle + 0.5) * $pitch}]
    dict set device($name) yc $yc
    dict set device($name) yg [expr {$originy + [lindex $gate 1]}]
    dict set device($name) half [expr {max($finger / 2.0, 0.15)}]
    dict set device($name) box [list [expr {$origin + $left}] [expr {$originy + $bottom}] \
        [expr {$origin + $right}] [expr {$originy + $top}]]
    dict set device($name) flip $flip
    dict set device($name) up [expr {$originy + $top + 0.25}]
    dict set device($name) escape 0.75
    dict set device($name) drop 0.0
    dict set device($name) shift 0.0
    dict set device($name) gshift 0.0
    dict set device($name) contacts $contacts
    dict set device($name) gates $gates
}

# Place a row of devices left to right
proc draw::place {rownumber yc x gap names} {
    foreach name $names {
        mos $name $rownumber $x $yc
        set x [expr {[lindex [dict get $::draw::device($name) box] 2] + $gap}]
    }
}

# Half height of the widest finger in a list of devices
proc draw::half {names} {
    variable sizes
    set half 0.15
    foreach name $names {
        lassign [dict get $sizes $name] model w l nf
        set half [expr {max($half, $w / double($nf) / 2.0)}]
    }
    return $half
}

# Tap strip under a row, with its contacts and Metal1
# The kind is psd, nsd, hvpsd or hvnsd; the strip is 0.3 um high.
proc draw::tap {name rownumber kind x1 x2 y access} {
    variable device
    set contact [string map {sd sc} $kind]
    rect $kind $x1 $y $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y + 0.07}] [expr {$x2 - 0.07}] [expr {$y + 0.23}]
    rect m1 $x1 $y $x2 [expr {$y + 0.3}]
    set device($name) [dict create row $rownumber T $access ytap [expr {$y + 0.15}] \
        box [list $x1 $y $x2 [expr {$y + 0.3}]]]
}

# Bounding box of devices, grown by a margin
proc draw::extent {names margin} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $names {
        lassign [dict get $::draw::device($name) box] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

# Height of a channel track
proc draw::tracky {number index} {
    variable channel
    variable track
    expr {[dict get $channel($number) base] + 0.35 + $index * $track}
}

# Stubs from one terminal to a trunk at height yt; returns their x
#   DEV.E DEV.O  even or odd contacts: down, or up on a flipped device
#   DEV.G        gate: up, or down to any channel below on a flipped device
#   DEV.Ev DEV.Ov  down through a via on the contact of a flipped device,
#                moved sideways by the device's shift
#   DEV.Eu DEV.Ou  up through a via on the contact of an upright device,
#                moved sideways by the device's shift
#   DEV.Gk       gate of finger k of a device drawn with split gates
#   DEV.Ew DEV.Ow  through a via beside the contact on the side away from
#                the gate, then across the device to the channel its gate faces
#   DEV.Ck DEV.Cku DEV.Ckv DEV.Ckw  contact k alone, as E, Eu, Ev or Ew
#   DEV.Gl       gate of a flipped device, led down by its drop and left by
#                its escape distance, then down to any channel below
#   TAP.T        tap strip, down
proc draw::stub {name terminal number yt} {
    variable device
    lassign [split $terminal .] part kind
    set info $device($part)
    set rownumber [dict get $info row]
    set flip [expr {[dict exists $info flip] && [dict get $info flip]}]
    set down [expr {$number == $rownumber - 1}]
    set up [expr {$number == $rownumber}]
    set xs {}

    # Pick the gate and the contacts that the terminal names
    if {[dict exists $info G]} {set gate [dict get $info G]}
    if {[regexp {^G([0-9]+)$} $kind -> index]} {
        set gate [lindex [dict get $info gates] $index]
        set kind G
    }
    if {[regexp {^C([0-9]+)(.?)$} $kind -> index way]} {
        set listed [list [lindex [dict get $info contacts] $index]]
        set kind E$way
    } elseif {[string index $kind 0] in {E O}} {
        set listed [dict get $info [string index $kind 0]]
        if {$kind eq "Ow"} {set kind Ew}
    }
    switch -- $kind {
        G {
            # A gate's via may be moved sideways by the device's gshift, clear
            # of a stub on the contact beside it
            set x $gate
            set xv [expr {$x + ([dict exists $info gshift] ? [dict get $info gshift] : 0.0)}]
            set yg [dict get $info yg]
            if {!$flip && $up} {
                set ya [expr {$yg + 0.45}]
                rect m1 [expr {$x - 0.11}] $yg [expr {$x + 0.11}] [expr {$ya + 0.15}]
                if {$xv != $x} {
                    rect m1 [expr {min($x, $xv) - 0.11}] [expr {$ya - 0.15}] [expr {max($x, $xv) + 0.11}] [expr {$ya + 0.15}]
                }
                via1 $xv $ya
                wire m2 $name [expr {$xv - 0.1}] [expr {$ya - 0.15}] [expr {$xv + 0.1}] [expr {$yt + 0.15}]
            } elseif {$flip && $number < $rownumber} {
                set ya [expr {$yg - 0.07}]
                rect m1 [expr {min($x, $xv) - 0.13}] [expr {$yg - 0.3}] [expr {max($x, $xv) + 0.13}] [expr {$yg + 0.08}]
                via1 $xv $ya
                wire m2 $name [expr {$xv - 0.1}] [expr {$yt - 0.15}] [expr {$xv + 0.1}] [expr {$ya + 0.15}]
            } else {
                error "$name: gate of $part does not reach channel $number"
            }
            via2 $xv $yt
            lappend xs $xv
        }
        Gl {
            if {!$flip || $number >= $rownumber} {error "$name: $terminal must lead down"}
            set gate [dict get $info G]
            set yg [dict get $info yg]
            set x [expr {$gate - [dict get $info escape]}]
            set yb [expr {$yg - [dict get $info drop]}]
            set ya [expr {$yb - 0.05}]
            rect m1 [expr {$gate - 0.13}] [expr {$yb - 0.08}] [expr {$gate + 0.13}] $yg
            rect m1 $x [expr {$yb - 0.08}] $gate [expr {$yb + 0.08}]
            via1h $x $ya
            wire m2 $name [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $ya
            via2 $x $yt
            lappend xs $x
        }
        T {
            if {!$down} {error "$name: $terminal is not in channel $number"}
            set ya [dict get $info ytap]
            foreach x [dict get $info T] {
                via1 $x $ya
                wire m2 $name [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$ya + 0.15}]
                via2 $x $yt
                lappend xs $x
            }
        }
        Eu - Ou {
            if {$flip || !$up} {error "$name: $terminal must lead up from an upright device"}
            set yc [dict get $info yc]
            set shift [dict get $info shift]
            foreach contact $listed {
                set x [expr {$contact + $shift}]
                via1h $x $yc
                if {$x == $contact} {
                    rect m1 [expr {$x - 0.13}] [expr {$yc - 0.3}] [expr {$x + 0.13}] $yc
                } else {
                    rect m1 [expr {min($x, $contact) - 0.15}] [expr {$yc - 0.08}] [expr {max($x, $contact) + 0.15}] [expr {$yc + 0.08}]
                }
                wire m2 $name [expr {$x - 0.1}] $yc [expr {$x + 0.1}] [expr {$yt + 0.15}]
                via2 $x $yt
                lappend xs $x
            }
        }
        Ev - Ov {
            if {!$flip || !$down} {error "$name: $terminal must lead down from a flipped device"}
            set yc [dict get $info yc]
            set shift [dict get $info shift]
            foreach contact $listed {
                set x [expr {$contact + $shift}]
                via1h $x $yc
                rect m1 [expr {min($x, $contact) - 0.15}] [expr {$yc - 0.08}] [expr {max($x, $contact) + 0.13}] [expr {$yc + 0.08}]
                if {$x == $contact && [dict get $info half] < 0.25} {
                    rect m1 [expr {$x - 0.13}] $yc [expr {$x + 0.13}] [expr {$yc + 0.3}]
                }
                wire m2 $name [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $yc
                via2 $x $yt
                lappend xs $x
            }
        }
        Ew {
            # The via sits beside the contact on the side away from the gate,
            # and Metal2 crosses the device, clear of a wide gate pad
            set yc [dict get $info yc]
            if {!$flip && $up} {
                set ya [expr {$yc - 0.45}]
            } elseif {$flip && $down} {
                set ya [expr {$yc + 0.45}]
            } else {
                error "$name: $terminal does not reach channel $number"
            }
            foreach x $listed {
                if {$flip} {
                    rect m1 [expr {$x - 0.11}] [expr {$yc - 0.08}] [expr {$x + 0.11}] [expr {$ya + 0.15}]
                } else {
                    rect m1 [expr {$x - 0.11}] [expr {$ya - 0.15}] [expr {$x + 0.11}] [expr {$yc + 0.08}]
                }
                via1 $x $ya
                wire m2 $name [expr {$x - 0.1}] [expr {min($ya, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($ya, $yt) + 0.15}]
                via2 $x $yt
                lappend xs $x
            }
        }
        E - O {
            set yc [dict get $info yc]
            if {!$flip && $down} {
                set ya [dict get $::draw::row($rownumber) access]
                foreach x $listed {
                    rect m1 [expr {$x - 0.11}] [expr {$ya - 0.15}] [expr {$x + 0.11}] $yc
                    via1 $x $ya
                    wire m2 $name [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$ya + 0.15}]
                    via2 $x $yt
                    lappend xs $x
                }
            } elseif {$flip && $up} {
                set ya [dict get $info up]
                foreach x $listed {
                    rect m1 [expr {$x - 0.11}] $yc [expr {$x + 0.11}] [expr {$ya + 0.15}]
                    via1 $x $ya
                    wire m2 $name [expr {$x - 0.1}] [expr {$ya - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
                    via2 $x $yt
                    lappend xs $x
                }
            } else {
                error "$name: $terminal does not reach channel $number"
            }
        }
        default {error "$name: unknown terminal $terminal"}
    }
    return $xs
}

# Wire one net: in each channel a Metal3 trunk on its track, with Metal2
# stubs from the terminals; Metal4 links join the trunks and rise to the
# capacitors.
#   entries: {channel track terminals} ...   terminals as for draw::stub
#   links:   {x ?channel ...?} joins the trunks of the net at x, in every
#            channel unless the channels are listed
#   risers:  {x channel ytop} ...
proc draw::net {name entries {links {}} {risers {}}} {
    variable device
    set trunks {}
    foreach {number index terminals} $entries {
        set yt [tracky $number $index]
        set xs {}
        foreach terminal $terminals {
            lappend xs {*}[stub $name $terminal $number $yt]
        }
        foreach link $links {
            set channels [lrange $link 1 end]
            if {![llength $channels] || $number in $channels} {lappend xs [lindex $link 0]}
        }
        foreach riser $risers {
            lassign $riser x from ytop
            if {$from == $number} {lappend xs $x}
        }
        set xs [lsort -real $xs]
        wire m3 $name [expr {[lindex $xs 0] - 0.25}] [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$yt + 0.15}]
        lappend trunks $number $yt [lindex $xs 0] [lindex $xs end]
    }

    # Links between channels
    foreach link $links {
        set x [lindex $link 0]
        set channels [lrange $link 1 end]
        set ys {}
        foreach {number yt left right} $trunks {
            if {[llength $channels] && $number ni $channels} continue
            via3 $x $yt
            lappend ys $yt
        }
        set ys [lsort -real $ys]
        vertical $x [lindex $ys 0] [lindex $ys end] $name
    }
    foreach riser $risers {
        lassign $riser x from ytop
        foreach {number index terminals} $entries {
            if {$number == $from} {set yt [tracky $number $index]}
        }
        via3 $x $yt
        vertical $x $yt $ytop $name
        via4 $x $ytop
    }
    return $trunks
}

# Port label on a net's trunk in a channel
proc draw::pin {name trunks number} {
    foreach {channelnumber yt left right} $trunks {
        if {$channelnumber != $number} continue
        set x [snap [expr {$left - 0.14}]]
        box values ${x}um [snap $yt]um ${x}um [snap $yt]um
        label $name c m3
        select area label
        port make
        select clear
        return
    }
    error "$name has no trunk in channel $number"
}

# MIM capacitor on its own bottom plate, by the plate's lower left corner
proc draw::mim {x y size} {
    set plate [expr {$size + 1.2}]
    rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 0.6 + $size}] [expr {$y + 0.6 + $size}]
    rect mimcc [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 0.4 + $size}] [expr {$y + 0.4 + $size}]
    rect m6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 0.4 + $size}] [expr {$y + 0.4 + $size}]
    rect m5 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
}

# Row of MIM units on one bottom plate under one top plate
proc draw::mimrow {x y size count gap} {
    set plate [expr {$size + 1.2}]
    set pitch [expr {$plate + $gap}]
    for {set i 0} {$i < $count} {incr i} {
        mim [expr {$x + $i * $pitch}] $y $size
    }
    set right [expr {$x + ($count - 1) * $pitch + $plate}]
    rect m5 $x $y $right [expr {$y + $plate}]
    rect m6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$right - 0.8}] [expr {$y + $plate - 0.8}]
    return $right
}

# Port on the south edge: a drop from the net's trunk in a channel, at an
# x that the trunk reaches, on Metal4 or on Metal2
proc draw::southpin {name trunks number x {layer m4}} {
    foreach {channelnumber yt left right} $trunks {
        if {$channelnumber != $number} continue
        if {$x < $left - 0.1 || $x > $right + 0.1} {error "$name: pin at $x is off its trunk from $left to $right"}
        if {$layer eq "m4"} {
            via3 $x $yt
            set half 0.15
        } else {
            via2 $x $yt
            set half 0.1
        }
        rect $layer [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$yt + 0.15}]
        claim $layer $name [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$yt + 0.15}]
        label_port $name $x 0.15 $layer
        return
    }
    error "$name has no trunk in channel $number"
}

# Label a port on a layer at a point
proc draw::label_port {name x y layer} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Metal4 tie between two heights of one net, with a Via3 at each
proc draw::tie {net x y1 y2} {
    via3 $x $y1
    via3 $x $y2
    vertical $x $y1 $y2 $net
}
