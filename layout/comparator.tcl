# Event comparator layout

# Device sizes from circuits/comparator.spice; MN1 to MP2 are the detector's
# two inverters. The input pair M1 and M2 is drawn as one device with a gate
# of its own on each finger and TAIL in the middle, the mirror M3 and M4 as
# one device of two fingers with DIODE and FIRST at its ends.
# name   model          w (um, total)  l (um)  fingers drawn
set sizes {
    MT    {sg13_lv_pmos  2     2     2}
    PAIR  {sg13_lv_pmos  2     0.5   2  split}
    M34   {sg13_lv_nmos  1     1     2}
    M6    {sg13_lv_nmos  0.5   0.5   1}
    M7    {sg13_lv_pmos  1     2     1}
    MN1   {sg13_hv_nmos  0.3   1     1}
    MP1   {sg13_hv_pmos  0.3   1     1}
    MN2   {sg13_hv_nmos  0.3   0.45  1}
    MP2   {sg13_hv_pmos  0.3   0.45  1}
    MOP   {sg13_lv_pmos  0.3   0.13  1}
    MON   {sg13_lv_nmos  0.15  0.13  1}
}

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here cells.tcl]
set draw::sizes $sizes
set draw::track 0.6

# Build under the name that draw::mos returns to, and rename at the end
puts "comparator: building cell comparator"
cellname rename (UNNAMED) core
load core

# The NMOS row faces the second stage's and the detector's PMOS across
# channel 1; the tail and the input pair, in a well of its own on TAIL,
# sit above the VDD rail and send INP and INN up from channel 3.
# Channels: 0 VSS rail, 1 the stages, 2 VDD rail, 3 the pair.
set tracks {0 1 1 5 2 1 3 4}
proc channel {number first} {
    set draw::channel($number) [dict create base [expr {$first - 0.35}]]
    expr {$first + ([dict get $::tracks $number] - 1) * $draw::track}
}
proc y {number index} { draw::tracky $number $index }

puts "comparator: placing transistors"

# Heights, bottom up; the pair's well keeps 0.62 um from the VDD rail's
set ysub 0.0
set yvss [channel 0 0.75]
set yc1 1.75
set last [channel 1 [expr {$yc1 + 1.6}]]
set yc2 [expr {$last + 1.21}]
set yvdd [expr {$yc2 + 1.2}]
channel 2 $yvdd
set yc3 [expr {$yvdd + 1.9}]
set last [channel 3 [expr {$yc3 + 1.6}]]
set ytop [draw::snap [expr {$last + 0.5}]]

# Row 1, upright: the mirror and the second stage, then the detector's
# NMOS and the output inverter's
set x [cells::place 1 $yc1 0.3 0.3 {M34 M6 0.4 MN1 MN2 0.4}]
cells::place 1 $yc1 $x 0.3 {MON}

# Row 2, flipped: the second stage's pull-up, then each PMOS over its NMOS
draw::mos M7 2 0.3 $yc2 1
foreach {name other} {MP1 MN1  MP2 MN2  MOP MON} {
    cells::align $name 2 $yc2 1 0 $other 0
}

# Row 3, upright: the tail, then the pair with its well tap on TAIL
draw::mos MT 3 0.3 $yc3
set x [expr {[lindex [dict get $draw::device(MT) box] 2] + 0.62}]
draw::mos PAIR 3 $x $yc3
set xtap [expr {[lindex [dict get $draw::device(PAIR) box] 2] + 0.05}]
draw::tap TAILTAP 3 nsd $xtap [expr {$xtap + 0.6}] [expr {$yc3 - 0.15}] {}
set draw::device(TAILTAP) [dict create row 3 E [list [expr {$xtap + 0.3}]] yc $yc3 flip 0 shift 0.0 \
    box [list $xtap [expr {$yc3 - 0.15}] [expr {$xtap + 0.6}] [expr {$yc3 + 0.15}]]]

# Cell width from the longest row
set width 0
foreach name [concat [dict keys $sizes] TAILTAP] {
    set width [expr {max($width, [lindex [dict get $draw::device($name) box] 2])}]
}
set width [draw::snap [expr {$width + 0.36}]]

# Move the output inverter's gate vias off the drain stubs beside them
foreach name {MOP MON} {
    dict set draw::device($name) gshift 0.2
}

puts "comparator: drawing rails and wells"

# Substrate strip at the foot, VSS rail above it, VDD rail with its well tap
draw::tap SUBFOOT 0 psd 0.31 [expr {$width - 0.31}] $ysub {}
cells::rail VSSFOOT 0 "" 0.0 $width [expr {$yvss - 0.15}] 2.0
cells::rail VDDTAP 0 nsd 0.0 $width [expr {$yvdd - 0.15}] 2.0

# Sources on Metal1 straight to the rails
foreach {name kind} {M34 C1  M6 O  MN1 O  MN2 O  MON O} {
    cells::drop $name $kind [expr {$yvss + 0.15}]
}
foreach {name kind} {M7 O  MP1 O  MP2 O  MOP O} {
    cells::drop $name $kind [expr {$yvdd - 0.15}]
}
cells::drop MT E [expr {$yvdd + 0.15}]

# Wells: row 2, the VDD tap and the tail in one; the pair and its tap on
# TAIL in another
set lower [lindex [draw::extent {M7 MP1 MP2 MOP} 0] 1]
draw::rect nwell 0 $lower $width [expr {$yvdd + 0.46}]
lassign [dict get $draw::device(MT) box] x1 y1 x2 y2
draw::rect nwell $x1 $yvdd $x2 $y2
draw::rect nwell {*}[draw::extent {PAIR} 0]
draw::rect nwell {*}[draw::extent {TAILTAP} 0.31]

puts "comparator: wiring"
set VBP [draw::net VBP {1 3 {M7.G} 3 1 {MT.G0}} {{1.3 1 3}}]
draw::net TAIL {3 0 {MT.Ou PAIR.C1u TAILTAP.Eu}}
draw::net DIODE {1 0 {M34.C0u M34.G0} 3 1 {PAIR.C0u}} {{2.7 1 3}}
draw::net FIRST {1 2 {M34.C2u M6.G} 3 2 {PAIR.C2u}} {{5.3 1 3}}
set INP [draw::net INP {3 3 {PAIR.G0}} {{7.0 3}}]
set INN [draw::net INN {3 3 {PAIR.G1}} {{8.85 3}}]
draw::net SECOND {1 1 {M6.Eu M7.Ev MN1.G MP1.G}}
draw::net THIRD_B {1 0 {MN1.Ew MP1.Ew MN2.G MP2.G}}
draw::net THIRD {1 2 {MN2.Ew MP2.Ew MON.G MOP.G}}
set OUTC [draw::net OUTC {1 3 {MON.Eu MOP.Ev}}]

puts "comparator: labelling ports"
cells::report comparator
set pins {}
foreach {name y} [list VSS $yvss VDD $yvdd] {
    cells::pin $name m3 0.15 $y
    lappend pins [list $name m3 0.15 [draw::snap $y]]
}
cells::pin SUB m1 0.45 [expr {$ysub + 0.15}]
lappend pins [list SUB m1 0.45 [draw::snap [expr {$ysub + 0.15}]]]
lappend pins [cells::edgepin VBP $VBP 1 west $width]
lappend pins [cells::edgepin OUTC $OUTC 1 east $width]

# VBN reaches no device since the detector lost its keeper; its port is a
# Metal3 stub at the west edge, which the channel ties to VBNE
set y [y 1 4]
draw::wire m3 VBN 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
cells::pin VBN m3 0.15 $y
lappend pins [list VBN m3 0.15 [draw::snap $y]]
foreach {name x} {INP 7.0 INN 8.85} {
    lappend pins [cells::lead $name $x [cells::trunky [set $name] 3] $ytop]
}
foreach pin $pins {
    puts [format "comparator: pin %-5s %s at (%.2f, %.2f)" {*}$pin]
}

# Write the layout
cellname rename core comparator
file mkdir build/layout
gds write build/layout/comparator.gds
puts "comparator: wrote build/layout/comparator.gds"
quit -noprompt
