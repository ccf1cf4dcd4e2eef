# Channel core layout

# Device sizes from circuits/ctia.spice, resetnet.spice and darkmem.spice
# name   model          w (um, total)  l (um)  fingers drawn
set sizes {
    MT   {sg13_lv_pmos  24    2     24}
    MI1A {sg13_hv_pmos  10    0.45  2}
    MI1B {sg13_hv_pmos  10    0.45  2}
    MI2A {sg13_hv_pmos  10    0.45  2}
    MI2B {sg13_hv_pmos  10    0.45  2}
    MD1  {sg13_lv_nmos  1     1     1}
    MK1  {sg13_lv_nmos  2     1     2}
    MD2  {sg13_lv_nmos  1     1     1}
    MK2  {sg13_lv_nmos  2     1     2}
    MC1  {sg13_hv_nmos  5     4     2}
    MC2  {sg13_hv_nmos  5     4     2}
    MC3  {sg13_lv_pmos  5     0.5   2}
    MC4  {sg13_lv_pmos  5     0.5   2}
    MM1  {sg13_lv_pmos  1.25  0.5   1}
    MM2  {sg13_lv_pmos  1.25  0.5   1}
    SN1  {sg13_lv_nmos  0.3   0.13  1}
    SN2  {sg13_lv_nmos  0.15  0.13  1}
    SN3  {sg13_lv_nmos  0.15  0.13  1}
    SI   {sg13_lv_nmos  0.15  0.13  1}
    SC1  {sg13_lv_nmos  0.3   0.13  1}
    SC2  {sg13_lv_nmos  0.15  0.13  1}
    SC3  {sg13_lv_nmos  0.15  0.13  1}
    MBD  {sg13_lv_nmos  0.3   0.13  1}
    MBA  {sg13_lv_nmos  0.3   0.13  1}
    MTD  {sg13_lv_nmos  1     0.13  1}
    MTA  {sg13_lv_nmos  1     0.13  1}
    MC   {sg13_lv_nmos  0.15  3     1}
    MK   {sg13_lv_nmos  0.3   2     1}
    MS   {sg13_hv_nmos  0.6   0.45  1}
    MD   {sg13_hv_nmos  0.3   0.45  1}
    MTN1 {sg13_lv_nmos  0.15  0.13  1}
    MTN2 {sg13_lv_nmos  0.15  0.13  1}
    MTP1 {sg13_lv_pmos  0.15  0.13  1}
    MTP2 {sg13_lv_pmos  0.15  0.13  1}
    MLI  {sg13_lv_nmos  0.15  0.13  1}
    MLR  {sg13_lv_nmos  0.15  0.13  1}
    LN1  {sg13_hv_nmos  2     0.45  1}
    LN2  {sg13_hv_nmos  2     0.45  1}
    LP1  {sg13_hv_pmos  0.3   1     1}
    LP2  {sg13_hv_pmos  0.3   1     1}
}
# MIM sides (um): Cint and Creset units; loop units; C_AZ; Chold; start-up
set unit 5.77
set loopunit 8.16
set offset 25.8
set hold 44.7
set startup 2.5

source [file join [file dirname [info script]] draw.tcl]
set draw::sizes $sizes

puts "core: building cell core"
cellname rename (UNNAMED) core
load core

# Tracks in each routing channel, from the bottom
# Row 2 is drawn flipped: its gates drop into channel 1 and its sources and
# drains rise into channel 2, so OUT needs one trunk only.
set tracks {0 5 1 11 2 13 3 4}
set rows {
    1 {MK2 MD2 MK1 MD1}
    2 {MBA MBD MTD MTA MC1 MC2 MC4 MC3 MM2 MM1 SC1 SC3 SC2 SI SN1 SN3
       LP2 LP1 LN2 LN1 MLI MLR MTN1 MTN2 MTP1 MTP2}
    3 {MT MI1A MI2B MI2A MI1B SN2 MK MC MS MD}
}

# Rows and channels, bottom up
proc channel {number base} {
    set count [dict get $::tracks $number]
    set draw::channel($number) [dict create base $base]
    expr {$base + 0.35 + ($count - 1) * $draw::track + 0.15}
}
proc rowframe {number top {margin 0.35}} {
    set strip [expr {$top + 0.35}]
    set access [expr {$strip + 0.65}]
    set yc [expr {$access + $margin + [draw::half [dict get $::rows $number]]}]
    set draw::row($number) [dict create strip $strip access $access yc $yc]
    return $yc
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
proc strip {number} { dict get $draw::row($number) strip }

puts "core: placing transistors"
set top [channel 0 0.0]

# Recycling mirrors under the input pair, each pair alike in orientation
set yc [rowframe 1 $top]
draw::place 1 $yc 65.0 0.6 {MK2 MD2}
draw::place 1 $yc 71.34 0.6 {MK1 MD1}
draw::tap TAP1 1 psd 64.7 77.0 [strip 1] {68.36}
set top [channel 1 [expr {[rowtop 1] + 0.35}]]

# Switches, cascodes, mirror and level shifter, flipped but for the
# level shifter's loads, whose gates must rise to SW and SWB
set yc [rowframe 2 $top 0.45]
foreach {name x} {
    MBA 8.0  MBD 9.3  MTD 10.6  MTA 11.9
    MC1 34.31  MC2 43.97
    MC4 54.84  MC3 57.82  MM2 60.8  MM1 62.9
    SC1 65.8  SC3 67.0  SC2 68.3  SI 69.6  SN1 79.6  SN3 80.8
    LN2 96.1  LN1 97.7
    MLI 99.9  MLR 101.2  MTN1 102.5  MTN2 103.8  MTP1 106.1  MTP2 107.9
} {
    draw::mos $name 2 $x $yc 1
}
draw::mos LP2 2 84.0 $yc
draw::mos LP1 2 91.9 $yc
draw::tap RESETTAP 2 psd 7.6 13.1 [strip 2] {10.355}
draw::tap CASCTAP 2 hvpsd 34.0 53.3 [strip 2] {47.0}
draw::tap MIRRORTAP 2 nsd 54.8 64.9 [strip 2] {62.75}
draw::tap SWITCHTAP 2 psd 65.5 81.7 [strip 2] {69.385}
draw::tap DARKTAP 2 psd 99.6 105.0 [strip 2] {99.75}
draw::tap GATETAP 2 nsd 105.8 109.7 [strip 2] {109.35}
draw::tap LOADTAP2 2 hvnsd 83.7 86.7 [strip 2] {84.2}
draw::tap LOADTAP1 2 hvnsd 91.6 94.6 [strip 2] {92.3}
set top [channel 2 [expr {[rowtop 2] + 0.35}]]

# Tail, input pair, auto-zero switch on N, and the copier with its write
# switch under the tab of Chold
set yc [rowframe 3 $top]
draw::mos MT 3 4.0 $yc

# Input pair halves in common centroid, VREF N N VREF; the halves' wells
# overlap, which keeps the pair as wide as the undivided one
draw::place 3 $yc 65.0 -0.63 {MI1A MI2B MI2A MI1B}
draw::mos SN2 3 78.4 $yc 1
draw::mos MK 3 81.4 $yc
draw::mos MC 3 84.6 $yc
draw::mos MS 3 90.0 $yc 1
draw::mos MD 3 92.2 $yc 1
draw::tap VDDTAP 3 nsd 3.5 62.5 [strip 3] {3.8}
draw::tap TAILTAP 3 hvnsd 64.6 75.9 [strip 3] {70.46}
draw::tap HOLDTAP 3 psd 77.1 88.4 [strip 3] {82.5}
set outshields {89.63 91.45}
set inshield 88.65
draw::tap MSTAP 3 hvpsd 89.3 93.5 [strip 3] $outshields

# Lead the gates of SN2 and MS away from N and G, and MID's via away from N
dict set draw::device(SN2) escape 1.2
dict set draw::device(SN2) shift -0.3
dict set draw::device(MS) escape 1.45
dict set draw::device(MS) drop 0.45
set top [channel 3 [expr {[rowtop 3] + 0.35}]]

# Wells: the input pair sits in its own well on TAIL
draw::rect nwell {*}[draw::extent {MT VDDTAP} 0.31]
draw::rect nwell {*}[draw::extent {MI1A MI2B MI2A MI1B TAILTAP} 0.62]
draw::rect nwell {*}[draw::extent {MC4 MC3 MM2 MM1 MIRRORTAP} 0.31]
draw::rect nwell {*}[draw::extent {MTP1 MTP2 GATETAP} 0.31]
draw::rect nwell {*}[draw::extent {LP2 LOADTAP2} 0.62]
draw::rect nwell {*}[draw::extent {LP1 LOADTAP1} 0.62]

# Capacitor band: rows of the matched array, C_AZ, Chold, loop capacitor
set ycap [expr {$top + 1.0}]
set plate [expr {$unit + 1.2}]
set gap 2.0
set lane 5.2
set x0 4.0
set pitch [expr {$plate + $gap}]
set ybottom $ycap
set ymain [expr {$ycap + $plate + $lane}]
set ytop [expr {$ymain + $plate + $lane}]
set xend [expr {$x0 + 6 * $plate + 5 * $gap}]
set big [expr {$offset + 1.2}]
set holdplate [expr {$hold + 1.2}]
set ybig [expr {$ytop + $plate - $big}]
set yaz [expr {$ycap + 1.0}]
set xoffset 61.0
set xhold 93.0
set yloop [expr {$ybig + $holdplate + 6.5}]
proc column {c} { expr {$::x0 + $c * $::pitch} }

puts "core: drawing capacitors"

# Dummy rows, each shorted by a TopVia1 between its first two units
foreach y [list $ybottom $ytop] {
    draw::mimrow $x0 $y $unit 6 $gap
    draw::topvia [expr {$x0 + $plate + $gap / 2.0}] [expr {$y + $plate / 2.0}] 0
}

# Main row: dummy, B, A, A, B, dummy; A is Cint, B is Creset
foreach c {0 1 2 3 4 5} {
    draw::mim [column $c] $ymain $unit
}

# End dummies shorted on their outer sides
set ymid [expr {$ymain + $plate / 2.0}]
draw::rect m5 [expr {$x0 - 0.6}] [expr {$ymid - 0.5}] $x0 [expr {$ymid + 0.5}]
draw::rect m6 [expr {$x0 - 0.84}] [expr {$ymid - 0.82}] [expr {$x0 + 0.8}] [expr {$ymid + 0.82}]
draw::rect via5 [expr {$x0 - 0.52}] [expr {$ymid - 0.31}] [expr {$x0 + 0.1}] [expr {$ymid + 0.31}]
draw::rect m5 $xend [expr {$ymid - 0.5}] [expr {$xend + 0.6}] [expr {$ymid + 0.5}]
draw::rect m6 [expr {$xend - 0.8}] [expr {$ymid - 0.82}] [expr {$xend + 0.84}] [expr {$ymid + 0.82}]
draw::rect via5 [expr {$xend - 0.1}] [expr {$ymid - 0.31}] [expr {$xend + 0.52}] [expr {$ymid + 0.31}]

# Join the dummies under the array on Metal4
foreach x [list [expr {$x0 + 0.3}] [expr {$xend - 0.3}]] {
    set ys [list [expr {$ybottom + $plate / 2.0}] $ymid]
    if {$x < $xend / 2} {lappend ys [expr {$ytop + $plate / 2.0}]}
    foreach y $ys { draw::via4 $x $y }
    draw::vertical $x [lindex $ys 0] [lindex $ys end]
}

# Cint: tabs south to IN (Metal5) and OUT (TopMetal1)
# The two Cint units sit side by side, so OUT's strap is short; it keeps
# 3.5 um from the dummy row and drops east of them to its trunk. IN's strap
# runs on west to feed the reset switch, so IN has no long trunk below.
foreach c {2 3} {
    set x [column $c]
    draw::rect m5 [expr {$x + 0.6}] [expr {$ymain - 4.0}] [expr {$x + 2.0}] $ymain
    draw::rect m6 [expr {$x + $plate - 2.44}] [expr {$ymain - 2.48}] [expr {$x + $plate - 0.8}] [expr {$ymain + 0.8}]
}
set xout [expr {[column 4] - $gap / 2.0}]
set xreset 7.2
set yinstrap [expr {$ymain - 3.6}]
draw::rect m5 [expr {$xreset - 0.3}] [expr {$ymain - 4.0}] [expr {$xoffset + 0.5}] [expr {$ymain - 3.2}]
draw::rect m6 [expr {[column 2] + $plate - 2.44}] [expr {$ymain - 2.48}] [expr {$xout + 0.82}] [expr {$ymain - 0.84}]
set yout [expr {$ymain - 1.66}]
draw::topvia $xout $yout

# Creset: tabs north to BOT (Metal5) and TOP (TopMetal1), which drop
# west of the first Creset unit to the reset switches
set yupper [expr {$ymain + $plate}]
foreach c {1 4} {
    set x [column $c]
    draw::rect m5 [expr {$x + 0.6}] $yupper [expr {$x + 2.0}] [expr {$yupper + 1.4}]
    draw::rect m6 [expr {$x + $plate - 2.44}] [expr {$yupper - 0.8}] [expr {$x + $plate - 0.8}] [expr {$yupper + 4.24}]
}
set xbot [expr {[column 1] - 1.57}]
set xtopplate [expr {[column 1] - 0.57}]
set ybot [expr {$yupper + 1.0}]
set ytopplate [expr {$yupper + 3.42}]
draw::rect m5 [expr {$xbot - 0.3}] [expr {$yupper + 0.6}] [expr {[column 4] + 2.0}] [expr {$yupper + 1.4}]
draw::rect m6 [expr {$xtopplate - 0.82}] [expr {$yupper + 2.6}] [expr {[column 4] + $plate - 0.8}] [expr {$yupper + 4.24}]
draw::via4 $xbot $ybot
draw::topvia $xtopplate $ytopplate

# C_AZ: IN below, N on top with a tab south over the input pair
draw::mim $xoffset $yaz $offset
set xnode 76.0
draw::rect m6 [expr {$xnode - 0.82}] [expr {$yaz - 2.5}] [expr {$xnode + 0.82}] [expr {$yaz + 0.9}]
set ynode [expr {$yaz - 1.6}]
draw::topvia $xnode $ynode

# Chold: VSS below and around, G on top with a tab south
# A TopMetal1 ring on VSS shields G from C_AZ and the loop capacitor; its
# Metal5 grows under the ring to meet it. Chold keeps its foot and tab
# where they were and grows east and north, clear of the rows below.
draw::mim $xhold $ybig $hold
draw::rect m5 [expr {$xhold - 3.3}] [expr {$ybig - 3.3}] [expr {$xhold + $holdplate + 3.3}] [expr {$ybig + $holdplate + 3.3}]
set inner [list [expr {$xhold + 0.8 - 1.7}] [expr {$ybig + 0.8 - 1.7}] \
    [expr {$xhold + 0.4 + $hold + 1.7}] [expr {$ybig + 0.4 + $hold + 1.7}]]
lassign $inner left bottom right top
set xtab [expr {$xhold + 3.82}]
draw::rect m6 [expr {$left - 1.64}] [expr {$bottom - 1.64}] $left [expr {$top + 1.64}]
draw::rect m6 $right [expr {$bottom - 1.64}] [expr {$right + 1.64}] [expr {$top + 1.64}]
draw::rect m6 $left $top $right [expr {$top + 1.64}]
draw::rect m6 $left [expr {$bottom - 1.64}] [expr {$xtab - 0.82 - 1.64}] $bottom
draw::rect m6 [expr {$xtab + 0.82 + 1.64}] [expr {$bottom - 1.64}] $right $bottom
foreach {x y} [list [expr {$left - 0.82}] [expr {$bottom - 0.82}] [expr {$right + 0.82}] [expr {$top + 0.82}] \
                   [expr {$left - 0.82}] [expr {$top + 0.82}] [expr {$right + 0.82}] [expr {$bottom - 0.82}]] {
    draw::topvia $x $y 0
}
set yhold [expr {$ybig - 4.3}]
draw::rect m6 [expr {$xtab - 0.82}] [expr {$yhold - 0.82}] [expr {$xtab + 0.82}] [expr {$ybig + 0.9}]
draw::topvia $xtab $yhold

# Loop capacitor: five units on one plate pair above Chold, both plates
# reached near its middle, away from the tab of Chold
# The row ends flush with Chold's ring and overhangs C_AZ to the west, so
# the wider units leave the plates' risers where they were.
set xtopl 110.5
set xbotl 112.5
set looprow [expr {5 * ($loopunit + 1.2) + 4 * 0.6}]
set xloop [expr {$xhold + $holdplate + 3.3 - $looprow}]
draw::mimrow $xloop $yloop $loopunit 5 0.6
draw::rect m6 [expr {$xtopl - 0.82}] [expr {$yloop - 2.22}] [expr {$xtopl + 0.82}] [expr {$yloop + 0.9}]
draw::topvia $xtopl [expr {$yloop - 1.4}]

# Start-up capacitor below the level shifter: SWB on top, VSW below
set xstart 89.2
set ystart 0.3
draw::mim $xstart $ystart $startup
draw::rect m6 [expr {$xstart - 2.5}] [expr {$ystart + 0.8}] [expr {$xstart + 0.9}] [expr {$ystart + 0.8 + 1.64}]
set yswb [expr {$ystart + 0.8 + 0.82}]
draw::topvia [expr {$xstart - 1.68}] $yswb
set yvsw [expr {$ystart + 0.3}]
draw::via4 [expr {$xstart + 0.3}] $yvsw

puts "core: wiring"

# Supplies
set VSS [draw::net VSS {
    0 0 {MK2.E MD2.E MK1.E MD1.E TAP1.T}
    1 1 {RESETTAP.T CASCTAP.T SWITCHTAP.T LN2.Ov LN1.Ov DARKTAP.T}
    2 12 {HOLDTAP.T MSTAP.T}
    2 6 {}
} {{64.4 0 1} {94.5 1 2}} [list [list 0.5 1 [expr {$ybottom + 1.5}]] [list 94.5 2 [expr {$ybig + 0.3}]]]]
draw::rect m5 0.1 [expr {$ybottom + 1.0}] [expr {$x0 + 0.1}] [expr {$ybottom + 2.0}]
set VDD [draw::net VDD {
    2 12 {VDDTAP.T MT.E MM2.O MM1.O MK.E}
    1 10 {MIRRORTAP.T GATETAP.T}
} {53.9}]
set VSW [draw::net VSW {1 7 {LP2.E LP1.O LOADTAP2.T LOADTAP1.T}} {} [list [list [expr {$xstart + 0.3}] 1 $yvsw]]]

# OTA
draw::net FOLDL {0 1 {MK2.O} 2 9 {MC1.E MI1A.O}} {66.1}
draw::net FOLDR {0 3 {MK1.O} 2 10 {MC2.E MI2A.O}} {72.3}
draw::net TAIL {2 11 {MT.O MI1A.E MI2B.E MI2A.E MI1B.E TAILTAP.T}}
draw::net MIRROR {2 6 {MC1.O MC3.O} 1 3 {MM2.G MM1.G}} {60.4}
draw::net TOPR {2 7 {MC4.E MM2.E}}
draw::net TOPLC {2 8 {MC3.E MM1.E}}

# Diode nodes: each drops straight from its half of the pair to its mirror
draw::net DIODER {0 2 {MD2.O} 1 0 {MK2.G MD2.G} 2 8 {MI2B.O}} {68.7}
draw::net DIODEL {0 4 {MD1.O} 1 0 {MK1.G MD1.G} 2 7 {MI1B.O}} {74.9}
set VBNC [draw::net VBNC {1 2 {MC1.G MC2.G}}]
set VBPC [draw::net VBPC {1 2 {MC4.G MC3.G}}]
set VBP [draw::net VBP {3 0 {MT.G}}]

# OUT: one trunk at the foot of channel 2, with no other trunk on the
# track beside it. MC2 and MC4 are folded in two with OUT on the shared
# middle contact, which halves the drain junction that 5 um would have.
set OUT [draw::net OUT {
    2 0 {MC2.O MC4.O SC1.E SN1.E MS.Ev MTN1.E MTN2.E MTP1.E MTP2.E}
} {} [list [list $xout 2 $yout]]]

# N: the gates of MI2A and MI2B, SN2 and the tab of C_AZ in one short trunk
set N [draw::net N {3 1 {MI2B.G MI2A.G SN2.O}} {} [list [list $xnode 3 $ynode]]]

# Auto-zero and hold-clear switches
set VREF [draw::net VREF {
    2 5 {MTA.O MBA.O SC3.O SI.O SN3.O MLR.O}
    3 0 {MI1A.G MI1B.G}
} {63.5}]
set IN [draw::net IN {2 2 {SC2.O SI.E MC.O MLI.O}} {} [list [list 80.6 2 [expr {$yaz + 0.3}]]]]
draw::net IN {2 2 {MBD.O}} {} [list [list $xreset 2 $yinstrap]]
draw::net MID {2 7 {SN1.O SN3.E SN2.Ev}}
draw::net CMID {2 6 {SC1.O SC3.E SC2.E}}
set AZ [draw::net AZ {1 4 {SI.G SN1.G SN2.Gl}}]
set AZ_B [draw::net AZ_B {1 5 {SN3.G}}]
set CLR [draw::net CLR {1 2 {SC1.G SC2.G}}]
set CLR_B [draw::net CLR_B {1 3 {SC3.G}}]

# Reset network
set TOP [draw::net TOP {2 0 {MTD.E MTA.E}} {} [list [list $xtopplate 2 $ytopplate]]]
set BOT [draw::net BOT {2 1 {MBA.E MBD.E}} {} [list [list $xbot 2 $ybot]]]
set VTH [draw::net VTH {2 2 {MTD.O}}]
set PHI_D [draw::net PHI_D {1 2 {MTD.G MBD.G}}]
set PHI_A [draw::net PHI_A {1 3 {MTA.G MBA.G}}]

# Dark memory
set G [draw::net G {3 2 {MC.G MS.O MD.E MD.O}} {} [list [list $xtab 3 $yhold]]]
set VBC [draw::net VBC {3 0 {MK.G}}]

# D: MK's source to the copier's drain on a Metal1 jumper under the row
set access [dict get $draw::row(3) access]
set yc [dict get $draw::device(MC) yc]
set left [lindex [dict get $draw::device(MK) O] 0]
set right [lindex [dict get $draw::device(MC) E] 0]
foreach x [list $left $right] {
    draw::rect m1 [expr {$x - 0.11}] [expr {$access - 0.08}] [expr {$x + 0.11}] $yc
}
draw::rect m1 [expr {$left - 0.11}] [expr {$access - 0.08}] [expr {$right + 0.11}] [expr {$access + 0.08}]

# Loop capacitor's plates
draw::net TOPL {2 7 {MTN1.O MTN2.O MTP1.O MTP2.O}} {} [list [list $xtopl 2 [expr {$yloop - 1.4}]]]
draw::net BOTL {2 6 {MLI.E MLR.E}} {} [list [list $xbotl 2 [expr {$yloop + 0.3}]]]

# Hold controls one track apart: the channel's minimum inverters drive
# them, so their load and their coupling to each other set the edge that
# opens the write switch
set SLOW [draw::net SLOW {1 2 {MLI.G MTN2.G}}]
set SLOW_B [draw::net SLOW_B {1 4 {MLR.G MTP2.G}}]
set SAMPLE [draw::net SAMPLE {1 6 {MTN1.G LN1.G}}]
set SAMPLE_B [draw::net SAMPLE_B {1 8 {MTP1.G LN2.G}}]

# Write-switch gates: the level shifter sits right under MS and MD, so SW
# and SWB stay short, apart and clear of OUT and the control lines. The
# loads' drains rise through vias on their contacts to reach channel 2, and
# the pull-downs' sources drop to channel 1 so that no VSS runs beside SW.
draw::net SW {2 10 {MS.Gl LP2.Ou LP1.G LN2.E}}
draw::net SWB {2 8 {MD.G LP2.G LP1.Eu LN1.E}} {} [list [list [expr {$xstart - 1.68}] 2 $yswb]]

# Shield OUT's stub under MS with VSS on both sides, and SW's escape from
# IN's stub; the copier's tap strip and MS's are joined to carry the shield
set yms [expr {[dict get $draw::device(MS) yc] + 0.15}]
foreach x $outshields {
    draw::rect m2 [expr {$x - 0.1}] [expr {[draw::tracky 2 0] - 0.15}] [expr {$x + 0.1}] $yms
}
set ytap [dict get $draw::device(MSTAP) ytap]
draw::rect m1 88.4 [expr {$ytap - 0.15}] 89.3 [expr {$ytap + 0.15}]
draw::via1 $inshield $ytap
draw::rect m2 [expr {$inshield - 0.1}] [expr {[draw::tracky 2 10] - 0.15}] [expr {$inshield + 0.1}] $yms

# Keep SW and SWB behind a VSS track from IN under the level shifter
set y [draw::tracky 2 6]
draw::rect m3 83.8 [expr {$y - 0.15}] 99.5 [expr {$y + 0.15}]

# Shield N: VREF under its trunk
set y [draw::tracky 3 0]
draw::rect m3 63.25 [expr {$y - 0.15}] 79.0 [expr {$y + 0.15}]

# Shield G on VSS: Metal3 beside its trunk, Metal4 up to Chold's plate
lassign [lrange $G 2 3] left right
foreach index {1 3} {
    set y [draw::tracky 3 $index]
    draw::rect m3 [expr {$left - 0.5}] [expr {$y - 0.15}] [expr {$xtab + 1.15}] [expr {$y + 0.15}]
}
foreach x [list [expr {$xtab - 0.9}] [expr {$xtab + 0.9}]] {
    foreach index {1 3} { draw::via3 $x [draw::tracky 3 $index] }
    draw::vertical $x [draw::tracky 3 1] [expr {$ybig - 3.0}]
    draw::via4 $x [expr {$ybig - 3.0}]
}

puts "core: labelling ports"
foreach {name number} {
    VDD 2  VSS 0  VSW 1  IN 2  OUT 2  VREF 2  VTH 2  AZ 1  AZ_B 1  CLR 1  CLR_B 1
    SAMPLE 1  SAMPLE_B 1  SLOW 1  SLOW_B 1  PHI_D 1  PHI_A 1
    VBP 3  VBPC 1  VBNC 1  VBC 3
} {
    draw::pin $name [set $name] $number
}

# Write the layout
select top cell
lassign [box values] left bottom right top
puts [format "core: cell is %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
file mkdir build/layout
gds write build/layout/core.gds
puts "core: wrote build/layout/core.gds"
quit -noprompt
