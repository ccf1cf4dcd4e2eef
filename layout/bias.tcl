# Bias generator layout

# Device sizes from circuits/bias.spice
# Series stacks of unit devices are drawn as one device of series fingers:
# NBP is MN1 to MN4, NBPC MN5 to MN12, NBPE MN17 to MN20, NBNE MN21 to MN24,
# PBNC MP3 and MP4, PBC MP5 to MP7. Every unit and stack has its drain at
# its west end, so all the mirrors carry their current the same way.
# name   model          w (um, total)  l (um)  fingers drawn
set sizes {
    MR1  {sg13_lv_nmos  1     2     1}
    MR2  {sg13_lv_nmos  1     2     1}
    NBP  {sg13_lv_nmos  4     2     4}
    NBPC {sg13_lv_nmos  8     2     8}
    NBPE {sg13_lv_nmos  4     2     4}
    NBNE {sg13_lv_nmos  4     2     4}
    MN13 {sg13_hv_nmos  2     4     2}
    MN14 {sg13_hv_nmos  0.15  16    1}
    MN15 {sg13_hv_nmos  6     0.5   6}
    MN16 {sg13_hv_nmos  6     0.5   6}
    MP1  {sg13_lv_pmos  1     2     1}
    MP2  {sg13_lv_pmos  0.15  10    1}
    PBNC {sg13_lv_pmos  2     2     2}
    PBC  {sg13_lv_pmos  3     2     3}
    MP8  {sg13_lv_pmos  1     2     1}
    MP9  {sg13_lv_pmos  1     2     1}
}
set stacks {NBP NBPC NBPE NBNE PBNC PBC}

# MIM side for 200 fF
set mimside 11.5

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
set tracks {0 1 1 2 2 2 3 4 4 1}
set rows {
    1 {NBPC NBP MR1 MR2}
    2 {NBPE NBNE}
    3 {MN14 MN13 MN15 MN16}
    4 {MP2 MP8 MP1 PBNC PBC MP9}
}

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

puts "bias: placing transistors"
set width 39.4
set yvss 0.0
set top [channel 0 [expr {$yvss + 0.15 - 0.35}]]

# Place the reference and the mirror stacks on VBN
set yc [upright 1 $top]
draw::place 1 $yc 0.6 0.6 {NBPC NBP MR1 MR2}
set top [channel 1 [rowtop 1]]

# Place the event line stacks flipped, so that their gates share channel 1
set yc [expr {$top + 0.35 + 0.72}]
cells::place 2 $yc 16.0 0.6 {NBPE NBNE} 1
set top [channel 2 [rowtop 2]]

# Place the thick-oxide replicas of the cascode and of the copier's bias
set yc [upright 3 $top]
draw::place 3 $yc 0.6 0.4 {MN14 MN13 MN15 MN16}
set top [channel 3 [rowtop 3]]

# Place the PMOS diodes and sources flipped, so that their gates share
# channel 3
set yc [expr {$top + 0.35 + 0.72}]
cells::place 4 $yc 0.6 0.3 {MP2 MP8 MP1 PBNC PBC MP9} 1
foreach name $stacks {
    cells::stack $name
}

# Lead MP2's drain via west, clear of its gate's contact bar
dict set draw::device(MP2) shift -0.3

# Rails: VSS along the south edge, VDD along the north edge
set yvdd [expr {$yc + 0.95}]
channel 4 [expr {$yvdd + 0.15 - 0.35}]
cells::rail VSSTAP 1 psd 0.0 $width $yvss 2.0
cells::rail VDDTAP 5 nsd 0.0 $width $yvdd 2.0
set ytop [expr {$yvdd + 0.3}]
foreach name {NBPC NBP MR1} {
    cells::drop $name O [expr {$yvss + 0.3}]
}
foreach name {MP2 MP8 MP1 PBNC PBC MP9} {
    cells::drop $name O $yvdd
}

# Draw the well of the PMOS row and the VDD tap
draw::rect nwell {*}[draw::extent {MP2 MP8 MP1 PBNC PBC MP9 VDDTAP} 0.31]

puts "bias: drawing capacitors"

# Draw the event line capacitors over the rows, VBPE on VDD to the west and
# VBNE on VSS to the east, each with its top plate led east to a riser
set plate [expr {$mimside + 1.2}]
set ycap [draw::snap [expr {($ytop - $plate) / 2.0}]]
set xbpe 0.5
set xbne 17.2
draw::mim $xbpe $ycap $mimside
draw::mim $xbne $ycap $mimside
lassign [cells::tab $xbpe $ycap $mimside] xbpetab ybpetab
lassign [cells::tab $xbne $ycap $mimside] xbnetab ybnetab

puts "bias: wiring"

# Supplies, with risers to the capacitors' bottom plates
set VSS [draw::net VSS {
    0 0 {}
    2 0 {NBPE.O NBNE.O MN14.O MN16.E}
} {{19.0 0 2}} [list [list 19.0 0 [expr {$ycap + 1.0}]]]]
set VDD [draw::net VDD {4 0 {}} {} [list [list 3.0 4 [expr {$ycap + $plate - 1.0}]]]]

# Reference
set IBIAS [draw::net IBIAS {1 1 {MR2.G MR2.Eu}} [list [list [lead IBIAS] 1]]]
set VBN [draw::net VBN {1 0 {MR1.G MR1.Eu MR2.Ou NBPC.G NBP.G NBPE.G}}]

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

# Event lines, each with a riser to its capacitor's top plate
set VBPE [draw::net VBPE {
    1 1 {NBPE.Ev}
    3 3 {MP8.G MP8.Ev}
} [list {16.3 1 3} [list [lead VBPE] 3]] [list [list $xbpetab 3 $ybpetab]]]
set VBNE [draw::net VBNE {
    1 1 {NBNE.G NBNE.Ev}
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
foreach name {VBPC VBNC VBPE VBP VBC VBNE} {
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
