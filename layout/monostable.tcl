# Dump monostable layout

# Device sizes from circuits/monostable.spice
# Series units of a timer are drawn as one device of series fingers: PUA,
# PUB and PUC are the pulse timer's three strings of four, RU the recovery
# timer's two. A device marked split has a gate of its own on each finger:
# FIREN is the trigger's NMOS stack, FIREP its three PMOS in parallel,
# ACTP, BUSYPA and the NMOS beside them are the pairs of the NOR and OAI
# gates, RMN2 and RMP2 the second stages of the recovery and phase
# detectors side by side, and RMP1 the first PMOS of both. RMK is the
# sink's four units as two fingers, WMN1 the phase detector's first NMOS.
# name    model          w (um, total)  l (um)  fingers drawn
set sizes {
    PUA    {sg13_lv_pmos  4     2     4}
    PUB    {sg13_lv_pmos  4     2     4}
    PUC    {sg13_lv_pmos  4     2     4}
    PMR    {sg13_lv_nmos  0.15  0.13  1}
    PMN1   {sg13_hv_nmos  0.15  2     1}
    PMP1   {sg13_hv_pmos  0.6   0.45  1}
    PMN2   {sg13_hv_nmos  0.15  0.45  1}
    PMP2   {sg13_hv_pmos  0.15  0.45  1}
    FIREN  {sg13_hv_nmos  0.9   0.45  3  split}
    FIREP  {sg13_hv_pmos  0.45  0.45  3  split}
    FIREIN {sg13_lv_nmos  0.15  0.13  1}
    FIREIP {sg13_lv_pmos  0.15  0.13  1}
    RU     {sg13_lv_pmos  2     2     2}
    RMR    {sg13_lv_nmos  0.3   0.13  1}
    RMK    {sg13_lv_nmos  4     2     2}
    RMN1   {sg13_hv_nmos  0.15  2     1}
    WMN1   {sg13_hv_nmos  1.5   0.45  2}
    RMP1   {sg13_hv_pmos  0.3   2     2  split}
    RMN2   {sg13_hv_nmos  0.3   0.45  2  split}
    RMP2   {sg13_hv_pmos  0.3   0.45  2  split}
    WAITN  {sg13_hv_nmos  0.3   0.45  1}
    WAITP  {sg13_hv_pmos  0.3   0.45  1}
    ACTN   {sg13_hv_nmos  0.3   0.45  2  split}
    ACTP   {sg13_hv_pmos  0.6   0.45  2  split}
    BUSYN  {sg13_hv_nmos  0.9   0.45  3  split}
    BUSYPA {sg13_hv_pmos  0.6   0.45  2  split}
    BUSYPB {sg13_hv_pmos  0.15  0.45  1}
    DGNA   {sg13_lv_nmos  0.15  0.13  1}
    DGNB   {sg13_lv_nmos  0.15  0.13  1}
    DGNC   {sg13_lv_nmos  0.15  0.13  1}
    DGPA   {sg13_lv_pmos  0.15  0.13  1}
    DGPB   {sg13_lv_pmos  0.15  0.13  1}
    DGPC   {sg13_lv_pmos  0.15  0.13  1}
    DN     {sg13_lv_nmos  0.15  0.13  1}
    DP     {sg13_lv_pmos  0.3   0.13  1}
    EN     {sg13_lv_nmos  0.15  0.13  1}
    EP     {sg13_lv_pmos  0.3   0.13  1}
    ANA    {sg13_lv_nmos  0.15  0.13  1}
    ANB    {sg13_lv_nmos  0.15  0.13  1}
    APA    {sg13_lv_pmos  0.3   0.13  1}
    APB    {sg13_lv_pmos  0.3   0.13  1}
}

# MIM sides (um): the pulse ramp's 6.6 fF and the recovery ramp's 2.3 fF
set pulsecap 2.05
set recovercap 1.2

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here cells.tcl]
set draw::sizes $sizes
set draw::track 0.6

# Build under the name that draw::mos returns to, and rename at the end
puts "monostable: building cell monostable"
cellname rename (UNNAMED) core
load core

# Two bands share the VDD rail in the middle: the pulse timer and the
# trigger below it, the recovery timer and the phase logic above. In each
# band the NMOS row faces the PMOS row across one channel, which holds every
# net of the band; sources drop on Metal1 to the rails.
# Channels: 0 VSS rail, 1 lower band, 2 VDD rail, 3 upper band, 4 VSS rail.
set tracks {0 1 1 6 2 1 3 8 4 1}
proc channel {number first} {
    set draw::channel($number) [dict create base [expr {$first - 0.35}]]
    expr {$first + ([dict get $::tracks $number] - 1) * $draw::track}
}
proc y {number index} { draw::tracky $number $index }

puts "monostable: placing transistors"

# Heights, bottom up: the substrate strip and VSS rail at the foot, row 1,
# channel 1, row 2, the VDD rail, row 3, channel 3, row 4, the VSS rail and
# the substrate strip at the top
set ysub 0.0
set yvss [channel 0 0.75]
set yc1 1.75
set last [channel 1 [expr {$yc1 + 1.6}]]
set yc2 [expr {$last + 1.21}]
set yvdd [expr {$yc2 + 1.2}]
channel 2 $yvdd
set yc3 [expr {$yvdd + 1.2}]
set last [channel 3 [expr {$yc3 + 1.6}]]
set yc4 [expr {$last + 0.49 + 1.22}]
set yvsstop [expr {$yc4 + 1.45}]
channel 4 $yvsstop
set ysubtop [expr {$yvsstop + 0.45}]

# Row 2, flipped: the trigger's PMOS, then strings A and B with the
# detector's first PMOS between their ramp ends
foreach {name x} {
    FIREP 0.3  FIREIP 4.16  PUA 5.25  PMP1 15.34  PUB 17.4
} {
    draw::mos $name 2 $x $yc2 1
}
cells::stack PUA
cells::stack PUB

# Row 1, upright: the trigger's NMOS under its PMOS, pulse string C in a
# well of its own joined to the PMOS well above, the reset device and the
# detector, whose second PMOS also sits here
# The trigger's NMOS sits 30 nm west of its PMOS, so its drain stub keeps
# clear of the PMOS's first gate stub
cells::align FIREN 1 $yc1 0 0 FIREP 0
cells::slide FIREN -0.03
cells::align FIREIN 1 $yc1 0 0 FIREIP 0
foreach {name x} {
    PUC 6.25  PMR 17.0  PMN1 18.57  PMN2 21.61  PMP2 23.42
} {
    draw::mos $name 1 $x $yc1
}
cells::stack PUC

# Row 3, upright: the recovery string, the detectors' PMOS and the
# thick-oxide gates, then the phase logic's PMOS
set x [cells::place 3 $yc3 0.3 -0.9 {RU 0.55 RMP1 1.1 RMP2 WAITP ACTP BUSYPA BUSYPB 0.55}]
cells::place 3 $yc3 $x -0.3 {DGPA DGPB DGPC DP EP APA APB}
cells::stack RU

# Row 4, flipped: the sink, the recovery reset and the detectors' first
# NMOS under the ramp, then each NMOS under its PMOS
set x [cells::place 4 $yc4 0.3 0.3 {RMK RMR 0.4 RMN1 WMN1} 1]
foreach {name k other j} {
    RMN2 0 RMP2 0  WAITN 0 WAITP 0  ACTN 0 ACTP 0  BUSYN 0 BUSYPA 0
    DGNA 0 DGPA 0  DGNB 0 DGPB 0  DGNC 0 DGPC 0  DN 0 DP 0  EN 0 EP 0
    ANA 0 APA 0  ANB 0 APB 0
} {
    cells::align $name 4 $yc4 1 $k $other $j
}

# Report the space between neighbours in each row
foreach number {1 2 3 4} {
    set boxes {}
    foreach name [dict keys $sizes] {
        if {[dict get $draw::device($name) row] == $number} {
            lappend boxes [list $name {*}[dict get $draw::device($name) box]]
        }
    }
    set boxes [lsort -real -index 1 $boxes]
    set line "monostable: row $number"
    foreach a [lrange $boxes 0 end-1] b [lrange $boxes 1 end] {
        append line [format " %s|%s %.2f" [lindex $a 0] [lindex $b 0] [expr {[lindex $b 1] - [lindex $a 3]}]]
    }
    puts $line
}

# Cell width from the longest row
set width 0
foreach name [dict keys $sizes] {
    set width [expr {max($width, [lindex [dict get $draw::device($name) box] 2])}]
}
set width [draw::snap [expr {$width + 0.3}]]

# Move the gate vias of minimum devices off the drain stub beside them; the
# pulse detector's PMOS meets the ramp on the via of string C's end, the
# detectors' long gates reach their ramps from the ends that keep the
# trunks shortest, and the recovery reset's gate drops over its contact on
# the sink jumper
dict set draw::device(PMR) gshift 0.3
foreach name {FIREIN FIREIP DGNA DGPA DGNB DGPB DGNC DGPC DN DP EN EP ANA APA} {
    dict set draw::device($name) gshift 0.2
}
foreach name {ANB APB} {
    dict set draw::device($name) gshift -0.2
}
dict set draw::device(PMP1) gshift [expr {[dict get $draw::device(PUC) O] - [dict get $draw::device(PMP1) G]}]
dict set draw::device(PMN1) gshift -0.9
dict set draw::device(RMP1) gshift [expr {[dict get $draw::device(RMN1) G] + 0.45 - [lindex [dict get $draw::device(RMP1) gates] 1]}]
dict set draw::device(RMR) gshift [expr {[lindex [dict get $draw::device(RMR) contacts] 0] - [dict get $draw::device(RMR) G]}]

puts "monostable: drawing rails and wells"

# Substrate strips at the foot and the top, joined on Metal4 at the west
# edge; VSS rails inside them, VDD with its well tap in the middle
set right [expr {$width - 0.31}]
draw::tap SUBFOOT 0 psd 0.31 $right $ysub {}
draw::tap SUBTOP 0 psd 0.31 $right $ysubtop {}
cells::rail VSSFOOT 0 "" 0.0 $width [expr {$yvss - 0.15}] 2.0
cells::rail VSSTOP 0 "" 0.0 $width [expr {$yvsstop - 0.15}] 2.0
cells::rail VDDTAP 0 nsd 0.0 $width [expr {$yvdd - 0.15}] 2.0
set xsub 0.6
foreach y [list [expr {$ysub + 0.15}] [expr {$ysubtop + 0.15}]] {
    draw::via1h $xsub $y
    draw::rect m2 [expr {$xsub - 0.3}] [expr {$y - 0.15}] [expr {$xsub + 0.3}] [expr {$y + 0.15}]
    draw::via2 $xsub $y
    draw::rect m3 [expr {$xsub - 0.3}] [expr {$y - 0.15}] [expr {$xsub + 0.3}] [expr {$y + 0.15}]
    draw::via3 $xsub $y
}
draw::vertical $xsub [expr {$ysub + 0.15}] [expr {$ysubtop + 0.15}] SUB

# Sources on Metal1 straight to the rails
foreach {name kind} {
    FIREN C3  FIREIN O  PMR O  PMN1 E  PMN2 E
} {
    cells::drop $name $kind [expr {$yvss + 0.15}]
}
foreach {name kind} {
    FIREP C0  FIREP C2  FIREIP O  PUA E  PMP1 E  PUB O
} {
    cells::drop $name $kind [expr {$yvdd - 0.15}]
}
foreach {name kind} {
    RU E  RMP1 C1  RMP2 C1  WAITP O  ACTP C0  BUSYPA C2  BUSYPB E
    DGPA O  DGPB O  DGPC O  DP O  EP O  APA E
} {
    cells::drop $name $kind [expr {$yvdd + 0.15}]
}
foreach {name kind} {
    RMK C1  RMN1 O  WMN1 C0  WMN1 C2  RMN2 C1  WAITN O  ACTN C1
    BUSYN C3  DGNC O  DN O  EN O  ANA O  ANB E
} {
    cells::drop $name $kind [expr {$yvsstop - 0.15}]
}

# Short joins on Metal1: the minimum gates' series nodes, the sink and the
# pulse reset's drain on jumpers, the recovery detectors' first gates in
# pairs, and the OAI's middle node bridged over its output
cells::jumper DGNA.C1 DGNB.C0
cells::jumper DGNB.C1 DGNC.C0
cells::jumper APA.C1 APB.C0
cells::jumper RMK.C2 RMR.C0
cells::jumper PUC.C4 PMR.C0
cells::gates RMP1.G0 RMP1.G1
cells::gates RMN1.G WMN1.G0

# The recovery string's end and the reset device's drain join those gate
# bridges on Metal1, each with a jog clear of the gate pad beside it, so
# that only one stub from each row reaches the ramp's trunk
foreach {name index gate} {RU 2 RMP1.G0  RMR 1 RMN1.G} {
    set info $draw::device($name)
    set x [lindex [dict get $info contacts] $index]
    set yc [dict get $info yc]
    lassign [split $gate .] other kind
    set target [dict get $draw::device($other) yg]
    set xg [expr {$kind eq "G" ? [dict get $draw::device($other) G] : [lindex [dict get $draw::device($other) gates] 0]}]
    if {[dict get $info flip]} {
        set yb [expr {min($target, [dict get $draw::device(WMN1) yg]) - 0.45}]
        set xj [expr {$x + 0.25}]
    } else {
        set yb [expr {max($target, [dict get $draw::device(RMP1) yg]) + 0.45}]
        set xj [expr {$x + 0.43}]
    }
    draw::rect m1 [expr {$x - 0.13}] [expr {$yc - 0.08}] [expr {$xj + 0.11}] [expr {$yc + 0.08}]
    draw::rect m1 [expr {$xj - 0.11}] [expr {min($yc, $yb) - 0.08}] [expr {$xj + 0.11}] [expr {max($yc, $yb) + 0.08}]
    draw::rect m1 [expr {$xj - 0.11}] [expr {$yb - 0.08}] [expr {$xg + 0.11}] [expr {$yb + 0.08}]
}

# The ends of pulse strings A and B join the detector's PMOS gate on a
# Metal1 comb under row 2, below the strings' gate bars
set yb [expr {$yc2 - 1.2}]
set xa [expr {[dict get $draw::device(PUA) O] + 0.3}]
set xb [expr {[dict get $draw::device(PUB) E] - 0.3}]
set xg [dict get $draw::device(PMP1) G]
draw::rect m1 [expr {[dict get $draw::device(PUA) O] - 0.13}] [expr {$yc2 - 0.43}] [expr {$xa + 0.11}] [expr {$yc2 + 0.08}]
draw::rect m1 [expr {$xb - 0.11}] [expr {$yc2 - 0.43}] [expr {[dict get $draw::device(PUB) E] + 0.13}] [expr {$yc2 + 0.08}]
foreach {x top} [list $xa $yc2 $xb $yc2 $xg [dict get $draw::device(PMP1) yg]] {
    draw::rect m1 [expr {$x - 0.11}] [expr {$yb - 0.08}] [expr {$x + 0.11}] [expr {$top + 0.08}]
}
draw::rect m1 [expr {$xa - 0.11}] [expr {$yb - 0.08}] [expr {$xb + 0.11}] [expr {$yb + 0.08}]
cells::bridge BUSYN.C0 BUSYN.C2
foreach {name index} {FIREN 1 FIREN 2 ACTP 1 BUSYPA 1} {
    cells::patch $name $index
}

# Wells: rows 2 and 3 and the VDD tap in one, with legs down to pulse
# string C and the pulse detector's second PMOS in row 1
set lower [lindex [draw::extent {FIREP FIREIP PUA PMP1 PUB} 0] 1]
set upper [lindex [draw::extent {RU RMP1 RMP2 WAITP ACTP BUSYPA BUSYPB DGPA DGPB DGPC DP EP APA APB} 0] 3]
draw::rect nwell 0 $lower $width $upper
foreach name {PUC PMP2} {
    lassign [dict get $draw::device($name) box] x1 y1 x2
    draw::rect nwell $x1 $y1 $x2 $lower
}

puts "monostable: drawing capacitors"

# Ramp capacitors over their timers, bottom plates on VSS; each top plate
# is led east to a TopVia1 that stands right over its ramp's trunk
set plate [expr {$pulsecap + 1.2}]
set xpulse 17.5
set ypulse [expr {[y 1 2] + 0.6}]
set xp [expr {$xpulse - 1.6 - $plate}]
set yp [expr {$ypulse - $plate / 2.0}]
cells::mim $xp $yp $pulsecap
cells::tab $xp $yp $pulsecap
set ypulseplate [expr {$yp + $plate / 2.0}]
set plate [expr {$recovercap + 1.2}]
set xrecover 8.8
set yrecover [expr {[y 3 2] + 0.6}]
set xr [expr {$xrecover - 1.6 - $plate}]
set yr [expr {$yrecover - $plate / 2.0}]
cells::mim $xr $yr $recovercap
cells::tab $xr $yr $recovercap
set yrecoverplate [expr {$yr + $plate / 2.0}]

puts "monostable: wiring"

# Supplies; each ramp capacitor's bottom plate rises from a VSS rail
set VSS [draw::net VSS {
    0 0 {}
    4 0 {}
} [list [list [expr {$width - 0.45}] 0 4]] [list \
    [list [expr {$xp + 2.1}] 0 $ypulseplate] \
    [list [expr {$xr + 0.7}] 4 $yrecoverplate]]]
draw::net VDD {1 5 {PUC.Eu} 2 0 {}} {{7.4 1 2}}
draw::net VDD {1 1 {PMP2.C0w} 2 0 {}} {{22.5 1 2}}

# Bias lines: VBP to every timer unit, VBN to the recovery sink
set VBP [draw::net VBP {
    1 4 {PUC.G PUA.G PUB.G}
    3 1 {RU.G}
} {{3.7 1 3}}]
set VBN [draw::net VBN {3 0 {RMK.G0}}]

# Pulse timer: the ramp on one short trunk with quiet tracks beside it
draw::net PULSE_RAMP {1 2 {PUC.Ou PMP1.G PMN1.G}} {} \
    [list [list $xpulse 1 $ypulse]]
draw::net PULSE_DONE_B {1 5 {PMP1.Ow PMN1.Ow PMN2.G PMP2.G}}
draw::net PULSE_DONE {1 3 {PMN2.Ow PMP2.C1w} 3 4 {ACTP.G0 ACTN.G0 BUSYPA.G1 BUSYN.G1}} {{24.6 1 3}}

# Trigger
set COMP [draw::net COMP {1 0 {FIREN.G0 FIREP.G0}}]
set DUMP_EN [draw::net DUMP_EN {1 2 {FIREN.G1 FIREP.G1} 3 6 {DGPB.G DGNB.G}} {{1.3 1 3}}]
draw::net FIRE_B {
    1 3 {FIREN.C0u FIREP.C1w FIREP.C3w FIREIN.G FIREIP.G}
    3 5 {BUSYPB.G BUSYN.G2}
} {{12.6 1 3}}
draw::net FIRE {1 0 {FIREIN.Eu FIREIP.Ev PMR.G}}

# Recovery timer: the ramp on one short trunk, the sink beside it
draw::net RECOVER_RAMP {3 2 {RMN1.G RMP1.G1}} {} \
    [list [list $xrecover 3 $yrecover]]
draw::net SINK {3 4 {RMK.C0v RMK.C2v}}
draw::net RECOVER_DONE_B {3 0 {RMP1.C0w RMN1.Ew RMP2.G0 RMN2.G0}}
draw::net WAIT_DONE_B {3 1 {RMP1.C2w WMN1.C1v RMP2.G1 RMN2.G1}}
draw::net RECOVERED {
    1 2 {FIREN.G2 FIREP.G2}
    3 2 {RMP2.C0w RMN2.C0w ACTP.G1 ACTN.G1 BUSYPA.G0 BUSYN.G0}
} {{13.2 1 3}}
draw::net WAITED {3 0 {RMP2.C2w RMN2.C2w WAITP.G WAITN.G}}

# Phase logic
draw::net WAIT_B {3 3 {WAITP.Ew WAITN.Ew DGPC.G DGNC.G APB.G ANB.G}}
draw::net ACTIVE {3 0 {ACTP.C2w ACTN.C0w ACTN.C2w DGPA.G DGNA.G}}
draw::net BUSY {3 7 {BUSYPA.C0w BUSYPB.Ow BUSYN.C1v RMR.G APA.G ANA.G}}
draw::net D_B {3 1 {DGPA.Eu DGPB.Eu DGPC.Eu DGNA.Ev DP.G DN.G EP.G EN.G}}
set PHI_D [draw::net PHI_D {3 5 {DP.Eu DN.Ev}} {{26.4 3}}]
set PHI_A [draw::net PHI_A {3 2 {APB.Ou ANA.Ev ANB.Ov}} {{30.0 3}}]
set EVENT [draw::net EVENT {3 6 {EP.Eu EN.Ev}}]

puts "monostable: labelling ports"
cells::report monostable
set pins {}
foreach {name y} [list VSS $yvss VDD $yvdd] {
    cells::pin $name m3 0.15 $y
    lappend pins [list $name m3 0.15 [draw::snap $y]]
}
cells::pin SUB m1 0.45 [expr {$ysub + 0.15}]
lappend pins [list SUB m1 0.45 [draw::snap [expr {$ysub + 0.15}]]]
lappend pins [cells::edgepin COMP $COMP 1 west $width]
lappend pins [cells::edgepin DUMP_EN $DUMP_EN 1 west $width]
lappend pins [cells::edgepin VBP $VBP 1 west $width]
lappend pins [cells::edgepin VBN $VBN 3 west $width]
lappend pins [cells::edgepin EVENT $EVENT 3 east $width]
set ytop [expr {$ysubtop + 0.3}]
foreach {name x} {PHI_D 26.4 PHI_A 30.0} {
    lappend pins [cells::lead $name $x [cells::trunky [set $name] 3] $ytop]
}
foreach pin $pins {
    puts [format "monostable: pin %-7s %s at (%.2f, %.2f)" {*}$pin]
}

# Write the layout
cellname rename core monostable
file mkdir build/layout
gds write build/layout/monostable.gds
puts "monostable: wrote build/layout/monostable.gds"
quit -noprompt
