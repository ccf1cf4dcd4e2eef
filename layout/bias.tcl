# Bias generator layout

# Device sizes from circuits/bias.spice
# Series stacks of unit devices are drawn as one device of series fingers:
# NBP is MN1 to MN4, NBPC MN5 to MN12, NBNE MN21 to MN24, PBNC MP3 and MP4,
# PBC MP5 to MP7. VBPE's sink strings MN17A1 to MN17A8 and MN17B1 to MN17B8
# are NBPEA and NBPEB, and its diode strings MP8A1 to MP8A4 up to MP8D1 to
# MP8D4 are PBPEA to PBPED. Every unit and stack has its drain at its west
# end, so all the mirrors carry their current the same way.
# name    model          w (um, total)  l (um)  fingers drawn
set sizes {
    MR1   {sg13_lv_nmos  1     2     1}
    MR2   {sg13_lv_nmos  1     2     1}
    NBP   {sg13_lv_nmos  4     2     4}
    NBPC  {sg13_lv_nmos  8     2     8}
    NBPEA {sg13_lv_nmos  8     2     8}
    NBPEB {sg13_lv_nmos  8     2     8}
    NBNE  {sg13_lv_nmos  4     2     4}
    MN13  {sg13_hv_nmos  2     4     2}
    MN14  {sg13_hv_nmos  0.15  16    1}
    MN15  {sg13_hv_nmos  6     0.5   6}
    MN16  {sg13_hv_nmos  6     0.5   6}
    MP1   {sg13_lv_pmos  1     2     1}
    MP2   {sg13_lv_pmos  0.15  10    1}
    PBNC  {sg13_lv_pmos  2     2     2}
    PBC   {sg13_lv_pmos  3     2     3}
    MP9   {sg13_lv_pmos  1     2     1}
    PBPEA {sg13_lv_pmos  4     2     4}
    PBPEB {sg13_lv_pmos  4     2     4}
    PBPEC {sg13_lv_pmos  4     2     4}
    PBPED {sg13_lv_pmos  4     2     4}
}
set diodes {PBPEA PBPEB PBPEC PBPED}
set stacks [list NBP NBPC NBPEA NBPEB NBNE PBNC PBC {*}$diodes]

# MIM sides for 400 fF on VBPE and 200 fF on VBNE
set mimside {VBPE 16.3 VBNE 11.5}

# Metal4 leads to the cell's edges, by their x
set leads {IBIAS 35.0 VBPC 0.9 VBNC 12.0 VBPE 13.4 VBP 20.0 VBC 29.0 VBNE 33.0}
proc lead {name} { dict get $::leads $name }

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here cells.tcl]
set draw::sizes $sizes

# Build under the name that draw::mos returns to, and rename at the end
puts "bias: building cell bias"
cellname rename (UNNAMED) core
load core

# Tracks in each routing channel, from the bottom
set tracks {0 1 1 3 2 2 3 4 4 1}
set rows [list \
    1 {NBPC NBP NBNE MR1} \
    2 {NBPEA NBPEB MR2} \
    3 {MN14 MN13 MN15 MN16} \
    4 {MP2 MP1 PBNC PBC MP9} \
    5 $diodes]

# Rows and channels, bottom up
proc channel {number base} {
    set draw::channel($number) [dict create base $base]
    set count [dict get $::tracks $number]
    expr {$base + 0.35 + ($count - 1) * $draw::track + 0.15}
}
proc upright {number top} {
    set access [expr {$top + 0.35}]
    set draw::row($number) [dict create access $access]
    expr {$access + 0.35 + [draw::half [dict get $::rows $number]]}
}
proc rowtop {number} {
    set top 0
    foreach name [dict get $::rows $number] {
        set info $draw::device($name)
        set top [expr {max($top, [lindex [dict get $info box] 3])}]
        if {[dict get $info flip]} {
            set top [expr {max($top, [dict get $info up] + 0.15)}]
        } else {
            set top [expr {max($top, [dict get $info yg] + 0.6)}]
        }
    }
    return $top
}

# Join the gate bars of a row of upright PMOS strings into one Metal1 bar,
# and tie each string's drain end to it; returns the bar's height
proc diodebar {names} {
    foreach name $names {
        set info $draw::device($name)
        set x [lindex [dict get $info E] 0]
        draw::rect m1 [expr {$x - 0.13}] [dict get $info yc] [expr {$x + 0.13}] [expr {[dict get $info yg] + 0.08}]
    }
    set first $draw::device([lindex $names 0])
    set last $draw::device([lindex $names end])
    set yg [dict get $first yg]
    draw::rect m1 [lindex [dict get $first E] 0] [expr {$yg - 0.08}] \
        [lindex [dict get $last O] end] [expr {$yg + 0.08}]
    return $yg
}

# Via stack from Metal1 to Metal4, with Metal2 and Metal3 pads large enough
# for the area rules
proc stack {x y} {
    draw::via1 $x $y
    draw::rect m2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    draw::via2 $x $y
    draw::rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    draw::via3 $x $y
}

puts "bias: placing transistors"
set width 43.2
set yvss 0.0
set top [channel 0 [expr {$yvss + 0.15 - 0.35}]]

# Place the reference, the mirror stacks on VBN and VBNE's diode stack
set yc [upright 1 $top]
draw::place 1 $yc 0.3 0.3 {NBPC NBP NBNE MR1}
set top [channel 1 [rowtop 1]]

# Place VBPE's sink strings side by side and flipped, so that their gates
# share channel 1 with the mirrors
set yc [expr {$top + 0.35 + 0.72}]
cells::place 2 $yc 0.3 0.3 {NBPEA NBPEB MR2} 1
set top [channel 2 [rowtop 2]]

# Place the thick-oxide replicas of the cascode and of the copier's bias
set yc [upright 3 $top]
draw::place 3 $yc 0.6 0.4 {MN14 MN13 MN15 MN16}
set top [channel 3 [rowtop 3]]

# Place the PMOS diodes and sources flipped, so that their gates share
# channel 3
set yc [expr {$top + 0.35 + 0.72}]
cells::place 4 $yc 0.6 0.3 {MP2 MP1 PBNC PBC MP9} 1

# Lead MP2's drain via west, clear of its gate's contact bar
dict set draw::device(MP2) shift -0.3

# Place VBPE's diode strings side by side and upright over the VDD rail,
# sharing its well and tap; their wells overlap
set yvdd [expr {$yc + 0.95}]
channel 4 [expr {$yvdd + 0.15 - 0.35}]
draw::place 5 [expr {$yvdd + 0.3 + 0.95}] 0.4 -0.3 $diodes
foreach name $stacks {
    cells::stack $name
}

# Stop on a row that runs past the east edge
foreach number {1 2 3 4 5} {
    lassign [draw::extent [dict get $rows $number] 0] left bottom right
    if {$right > $width - 0.3} {error "bias: row $number ends at $right, past the cell's edge"}
}

# Rails: VSS along the south edge, VDD between the PMOS rows
cells::rail VSSTAP 1 psd 0.0 $width $yvss 2.0
cells::rail VDDTAP 5 nsd 0.0 $width $yvdd 2.0
foreach name {NBPC NBP NBNE MR1} {
    cells::drop $name O [expr {$yvss + 0.3}]
}
foreach name {MP2 MP1 PBNC PBC MP9} {
    cells::drop $name O $yvdd
}
foreach name $diodes {
    cells::drop $name O [expr {$yvdd + 0.3}]
}

# Join the diodes' gates and drains, and end the north leads just above
set ybar [diodebar $diodes]
set ytop [draw::snap [expr {$ybar + 0.45}]]

# Draw the well of both PMOS rows and the VDD tap
draw::rect nwell {*}[draw::extent [list {*}[dict get $rows 4] {*}$diodes VDDTAP] 0.31]

puts "bias: drawing capacitors"

# Draw VBPE's capacitor on VDD over the west of the cell and VBNE's on VSS
# east of it, each with its top plate led east to a riser. VBPE's plate
# takes the whole 17.5 um of the cell, from the p-implant's edge 0.03 um
# below the origin.
set ybpe -0.03
set xbpe 0.0
set ybne 4.5
set xbne 21.0
foreach {name x y} [list VBPE $xbpe $ybpe VBNE $xbne $ybne] {
    set side [dict get $mimside $name]
    draw::mim $x $y $side
    set tab($name) [cells::tab $x $y $side]
    set plate($name) [expr {$side + 1.2}]
}
lassign $tab(VBPE) xbpetab ybpetab
lassign $tab(VBNE) xbnetab ybnetab

puts "bias: wiring"

# Supplies, with risers to the capacitors' bottom plates
set VSS [draw::net VSS {
    0 0 {}
    2 0 {NBPEA.O NBPEB.O MN14.O MN16.E}
} {{21.9 0 2}} [list [list 21.9 0 [expr {$ybne + 1.0}]]]]
set VDD [draw::net VDD {4 0 {}} {} [list [list 3.0 4 [expr {$ybpe + $plate(VBPE) - 1.0}]]]]

# Reference
set IBIAS [draw::net IBIAS {1 2 {MR2.G MR2.Ev}} [list [list [lead IBIAS] 1]]]
set VBN [draw::net VBN {1 0 {MR1.G MR1.Eu MR2.Ov NBPC.G NBP.G NBPEA.G NBPEB.G}}]

# PMOS lines
set VBP [draw::net VBP {
    1 1 {NBP.Eu}
    3 2 {MP1.G MP1.Ev PBNC.G PBC.G MP9.G}
} [list [list [lead VBP] 1 3]]]
set VBPC [draw::net VBPC {
    1 1 {NBPC.Eu}
    3 3 {MP2.G MP2.Ev}
} [list [list [lead VBPC] 1 3]]]

# Cascode and copier lines
set VBNC [draw::net VBNC {3 0 {MN14.G MN13.Eu MN13.G PBNC.Ev}} [list [list [lead VBNC] 3]]]
set VBC [draw::net VBC {3 1 {MN15.Ou MN15.G PBC.Ev}} [list [list [lead VBC] 3]]]
draw::net SN2 {2 1 {MN14.E MN13.O}}
draw::net SB3 {2 1 {MN15.E} 3 0 {MN16.Ou MN16.G}} {{33.8 2 3}}

# Event lines, each with a riser to its capacitor's top plate; VBPE's lead
# rises from its trunk in channel 1 through a via stack on the diodes' bar
set VBPE [draw::net VBPE {
    1 2 {NBPEA.Ev NBPEB.Ev}
} [list [list [lead VBPE] 1]] [list [list $xbpetab 1 $ybpetab]]]
stack [lead VBPE] [expr {$ybar + 0.08}]
set VBNE [draw::net VBNE {
    1 1 {NBNE.G NBNE.Eu}
    3 3 {MP9.Ev}
} [list [list [lead VBNE] 1 3]] [list [list $xbnetab 3 $ybnetab]]]

puts "bias: labelling ports"
cells::report bias

# Label the rails on Metal3 at their west ends
set pins {}
foreach {name y} [list VSS [expr {$yvss + 0.15}] VDD [expr {$yvdd + 0.15}]] {
    cells::pin $name m3 0.15 $y
    lappend pins [list $name m3 0.15 [draw::snap $y]]
}

# VBN stays inside, labelled at the west end of its trunk
lassign [lrange $VBN 1 2] yt left
cells::pin VBN m3 $left $yt
lappend pins [list VBN m3 [draw::snap $left] [draw::snap $yt]]

# Lead IBIAS to the south edge and the bias lines to the north edge
lappend pins [cells::lead IBIAS [lead IBIAS] [cells::trunky $IBIAS 1] $yvss]
lappend pins [cells::lead VBPE [lead VBPE] [cells::trunky $VBPE 1] $ytop]
foreach name {VBPC VBNC VBP VBC VBNE} {
    lappend pins [cells::lead $name [lead $name] [cells::trunky [set $name] 3] $ytop]
}
foreach pin $pins {
    puts [format "bias: pin %-6s %s at (%.2f, %.2f)" {*}$pin]
}

# Write the layout
cellname rename core bias
file mkdir build/layout
gds write build/layout/bias.gds
puts "bias: wrote build/layout/bias.gds"
quit -noprompt
