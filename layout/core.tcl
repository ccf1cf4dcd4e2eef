# Channel core layout

# Device sizes from circuits/ctia.spice, resetnet.spice and darkmem.spice
# name   model          w (um, total)  l (um)  fingers drawn
# The tail is drawn as two 12-finger halves, each finger 1 um as in the
# schematic.
set sizes {
    MT1  {sg13_lv_pmos  12    2     12}
    MT2  {sg13_lv_pmos  12    2     12}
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

# Floorplan, 100 um wide: the OTA in the west under C_AZ and the matched
# array, the CTIA and reset switches in a column east of C_AZ, and the
# dark memory under Chold in the east. Rows and channels run the whole
# width, numbered from the bottom.
set tracks {0 6 1 11 2 13 3 4 4 3 5 1}
set rows {
    1 {MK2 MD2 MK1 MD1 SN3 SN1 SC1 SC3 SC2 SI MBA MBD MTD MTA}
    2 {MC1 MC2 MC4 MC3 MM2 MM1 LP2 LP1 LN2 LN1 MLI MLR MTN1 MTN2 MTP1 MTP2}
    3 {MI1A MI2B MI2A MI1B SN2 MK MC MS MD}
    4 {MT1}
    5 {MT2}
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
proc y {number index} { draw::tracky $number $index }

puts "core: placing transistors"
set top [channel 0 0.0]

# Row 1: recycling mirrors under the input pair; CTIA and reset switches
# flipped, so their gates drop to the control lines at the foot of the cell
set yc [rowframe 1 $top 0.45]
draw::place 1 $yc 16.0 0.6 {MK2 MD2}
draw::place 1 $yc 22.34 0.6 {MK1 MD1}
foreach {name x} {
    SN3 32.0  SN1 33.3  SC1 34.6  SC3 35.9  SC2 37.2  SI 38.5
    MBA 40.6  MBD 41.9  MTD 43.2  MTA 44.5
} {
    draw::mos $name 1 $x $yc 1
}
draw::tap TAP1 1 psd 15.7 28.0 [strip 1] {19.36}
draw::tap SWITCHTAP 1 psd 31.7 39.6 [strip 1] {36.985}
draw::tap RESETTAP 1 psd 40.3 45.8 [strip 1] {42.955}
set top [channel 1 [expr {[rowtop 1] + 0.35}]]

# Row 2: cascodes and PMOS mirror in the west; level shifter and loop
# switches under Chold, flipped but for the level shifter's loads, whose
# gates must rise to SW and SWB
set yc [rowframe 2 $top 0.45]
foreach {name x} {
    MC1 0.81  MC2 10.47  MC4 21.34  MC3 24.32  MM2 27.3  MM1 29.4
    LN2 66.5  LN1 68.1
    MLI 70.3  MLR 71.6  MTN1 72.9  MTN2 74.2  MTP1 76.5  MTP2 78.3
} {
    draw::mos $name 2 $x $yc 1
}
draw::mos LP2 2 54.4 $yc
draw::mos LP1 2 62.3 $yc
draw::tap CASCTAP 2 hvpsd 0.5 19.8 [strip 2] {13.5}
draw::tap MIRRORTAP 2 nsd 21.3 31.4 [strip 2] {29.25}
draw::tap DARKTAP 2 psd 70.0 75.4 [strip 2] {70.15}
draw::tap GATETAP 2 nsd 76.2 80.1 [strip 2] {79.75}
draw::tap LOADTAP2 2 hvnsd 54.1 57.1 [strip 2] {54.6}
draw::tap LOADTAP1 2 hvnsd 62.0 65.0 [strip 2] {62.7}
set top [channel 2 [expr {[rowtop 2] + 0.35}]]

# Row 3: input pair in common centroid, VREF N N VREF, with the auto-zero
# switch on N beside it; the copier and its write switch under Chold
set yc [rowframe 3 $top]
draw::place 3 $yc 16.0 -0.63 {MI1A MI2B MI2A MI1B}
draw::mos SN2 3 29.4 $yc 1
draw::mos MK 3 51.8 $yc
draw::mos MC 3 55.0 $yc
draw::mos MS 3 60.4 $yc 1
draw::mos MD 3 62.6 $yc 1
draw::tap TAILTAP 3 hvnsd 15.6 26.9 [strip 3] {21.46}
draw::tap HOLDTAP 3 psd 47.5 58.8 [strip 3] {52.9}
set outshields {60.03 61.85}
set inshield 59.05
draw::tap MSTAP 3 hvpsd 59.7 63.9 [strip 3] $outshields

# Lead the gates of SN2 and MS away from N, C_AZ and G, and MID's via away
# from N
dict set draw::device(SN2) escape -1.0
dict set draw::device(SN2) shift -0.3
dict set draw::device(MS) escape 1.45
dict set draw::device(MS) drop 0.45
set top [channel 3 [expr {[rowtop 3] + 0.35}]]

# Rows 4 and 5: the tail in two halves under C_AZ and the array
set yc [rowframe 4 $top]
draw::mos MT1 4 0.5 $yc
draw::tap VDDTAP4 4 nsd 0.35 30.4 [strip 4] {30.2}
set top [channel 4 [expr {[rowtop 4] + 0.35}]]
set yc [rowframe 5 $top]
draw::mos MT2 5 0.5 $yc
draw::tap VDDTAP5 5 nsd 0.35 29.9 [strip 5] {1.9}
set top [channel 5 [expr {[rowtop 5] + 0.35}]]
puts [format "core: transistor rows end at y %.2f" $top]

# Wells: the input pair sits in its own well on TAIL
draw::rect nwell {*}[draw::extent {MT1 VDDTAP4 MT2 VDDTAP5} 0.31]
draw::rect nwell {*}[draw::extent {MI1A MI2B MI2A MI1B TAILTAP} 0.62]
draw::rect nwell {*}[draw::extent {MC4 MC3 MM2 MM1 MIRRORTAP} 0.31]
draw::rect nwell {*}[draw::extent {MTP1 MTP2 GATETAP} 0.31]
draw::rect nwell {*}[draw::extent {LP2 LOADTAP2} 0.62]
draw::rect nwell {*}[draw::extent {LP1 LOADTAP1} 0.62]

puts "core: drawing capacitors"

# Matched array at the top of the west half: dummy rows above and below a
# main row of dummy, B, A, A, B, dummy; A is Cint, B is Creset
set plate [expr {$unit + 1.2}]
set gap 0.6
set lane 5.1
set x0 0.86
set pitch [expr {$plate + $gap}]
set ybottom 40.6
set ymain [expr {$ybottom + $plate + $lane}]
set ytop [expr {$ymain + $plate + $lane}]
set xend [expr {$x0 + 6 * $plate + 5 * $gap}]
proc column {c} { expr {$::x0 + $c * $::pitch} }

# Dummy rows, each shorted by a TopVia1 between its first two units
foreach y [list $ybottom $ytop] {
    draw::mimrow $x0 $y $unit 6 $gap
    draw::topvia [expr {$x0 + $plate + $gap / 2.0}] [expr {$y + $plate / 2.0}] 0
}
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
    draw::vertical $x [lindex $ys 0] [lindex $ys end] VSS
}

# Cint: tabs south to IN (Metal5) and OUT (TopMetal1)
# IN drops from its strap to the top of C_AZ's bottom plate under the
# dummy row. OUT drops between Cint and the second Creset unit, then runs
# east under the dummy row to the switch column, clear of N.
foreach c {2 3} {
    set x [column $c]
    draw::rect m5 [expr {$x + 0.6}] [expr {$ymain - 4.0}] [expr {$x + 2.0}] $ymain
    draw::rect m6 [expr {$x + $plate - 2.44}] [expr {$ymain - 2.48}] [expr {$x + $plate - 0.8}] [expr {$ymain + 0.8}]
}
set yinstrap [expr {$ymain - 3.6}]
draw::rect m5 [expr {[column 2] + 0.6}] [expr {$ymain - 4.0}] [expr {[column 3] + 2.0}] [expr {$ymain - 3.2}]
set xin 20.0
set xout [expr {[column 4] - $gap / 2.0}]
set xdrop 34.6
set yout [expr {$ymain - 1.66}]
draw::rect m6 [expr {[column 2] + $plate - 2.44}] [expr {$ymain - 2.48}] [expr {$xout + 0.82}] [expr {$ymain - 0.84}]
draw::topvia $xout $yout

# Creset: tabs north to BOT (Metal5) and TOP (TopMetal1), which drop east
# of the array under its end dummy to the reset switches
set yupper [expr {$ymain + $plate}]
foreach c {1 4} {
    set x [column $c]
    draw::rect m5 [expr {$x + 0.6}] $yupper [expr {$x + 2.0}] [expr {$yupper + 1.4}]
    draw::rect m6 [expr {$x + $plate - 2.44}] [expr {$yupper - 0.8}] [expr {$x + $plate - 0.8}] [expr {$yupper + 4.24}]
}
set xbot 43.6
set xtopplate 44.6
set ybot [expr {$yupper + 1.0}]
set ytopplate [expr {$yupper + 3.42}]
draw::rect m5 [expr {[column 1] + 0.6}] [expr {$yupper + 0.6}] [expr {$xbot + 0.3}] [expr {$yupper + 1.4}]
draw::rect m6 [expr {[column 1] + $plate - 2.44}] [expr {$yupper + 2.6}] [expr {$xtopplate + 0.82}] [expr {$yupper + 4.24}]
draw::via4 $xbot $ybot
draw::topvia $xtopplate $ytopplate

# C_AZ: IN below, reaching the west edge; N on top with a tab east onto
# the pair's gate trunk
set xoffset 0.8
set yaz 12.3
set big [expr {$offset + 1.2}]
draw::mim $xoffset $yaz $offset
set xnode 28.8
set ynode [y 3 1]
draw::rect m6 [expr {$xoffset + $big - 1.2}] [expr {$ynode - 0.82}] [expr {$xnode + 0.82}] [expr {$ynode + 0.82}]
draw::topvia $xnode $ynode
draw::rect m4 [expr {$xnode - 0.21}] [expr {$ynode - 0.21}] [expr {$xnode + 0.21}] [expr {$ynode + 0.21}]
draw::rect m5 0.0 [expr {$yaz + 13.0}] $xoffset [expr {$yaz + 14.0}]

# Chold: VSS below and around, G on top with a tab west through a notch
# in the ring. A TopMetal1 ring on VSS shields G from its neighbours, and
# the bottom plate shields G from the rows beneath.
set holdplate [expr {$hold + 1.2}]
set xhold 50.8
set ybig 7.8
set ytab [y 3 2]
set xtab 48.9
draw::mim $xhold $ybig $hold
draw::rect m5 [expr {$xhold - 3.3}] [expr {$ybig - 3.3}] [expr {$xhold + $holdplate + 3.3}] [expr {$ybig + $holdplate + 3.3}]
box values [draw::snap [expr {$xhold - 2.9}]]um [draw::snap [expr {$ytab - 1.0}]]um ${xhold}um [draw::snap [expr {$ytab + 1.0}]]um
erase m5
set inner [list [expr {$xhold + 0.8 - 1.7}] [expr {$ybig + 0.8 - 1.7}] \
    [expr {$xhold + 0.4 + $hold + 1.7}] [expr {$ybig + 0.4 + $hold + 1.7}]]
lassign $inner left bottom right top
draw::rect m6 [expr {$left - 1.64}] [expr {$bottom - 1.64}] [expr {$right + 1.64}] $bottom
draw::rect m6 [expr {$left - 1.64}] $top [expr {$right + 1.64}] [expr {$top + 1.64}]
draw::rect m6 $right $bottom [expr {$right + 1.64}] $top
draw::rect m6 [expr {$left - 1.64}] $bottom $left [expr {$ytab - 0.82 - 1.64}]
draw::rect m6 [expr {$left - 1.64}] [expr {$ytab + 0.82 + 1.64}] $left $top
foreach {x y} [list [expr {$left - 0.82}] [expr {$bottom - 0.82}] [expr {$right + 0.82}] [expr {$top + 0.82}] \
                   [expr {$left - 0.82}] [expr {$top + 0.82}] [expr {$right + 0.82}] [expr {$bottom - 0.82}]] {
    draw::topvia $x $y 0
}
draw::rect m6 [expr {$xtab - 0.82}] [expr {$ytab - 0.82}] [expr {$xhold + 1.2}] [expr {$ytab + 0.82}]
draw::topvia $xtab $ytab
draw::rect m4 [expr {$xtab - 0.21}] [expr {$ytab - 0.21}] [expr {$xtab + 0.21}] [expr {$ytab + 0.21}]

# Join the array's dummies to the ring of Chold
draw::rect m5 $xend [expr {$ybottom + 0.5}] [expr {$xhold - 3.3}] [expr {$ybottom + 1.5}]

# Loop capacitor: five units on one plate pair above Chold, flush with its
# ring; TOPL's tab drops south between the two capacitors
set xtopl 80.9
set xbotl 82.9
set looprow [expr {5 * ($loopunit + 1.2) + 4 * 0.6}]
set xloop [expr {$xhold + $holdplate + 3.3 - $looprow}]
set yloop 60.2
draw::mimrow $xloop $yloop $loopunit 5 0.6
draw::rect m6 [expr {$xtopl - 0.82}] [expr {$yloop - 2.22}] [expr {$xtopl + 0.82}] [expr {$yloop + 0.9}]
draw::topvia $xtopl [expr {$yloop - 1.4}]

# Start-up capacitor at the foot of the cell below Chold: SWB on top, VSW
# below
set xstart 59.6
set ystart 0.3
draw::mim $xstart $ystart $startup
draw::rect m6 [expr {$xstart - 2.5}] [expr {$ystart + 0.8}] [expr {$xstart + 0.9}] [expr {$ystart + 0.8 + 1.64}]
set yswb [expr {$ystart + 0.8 + 0.82}]
draw::topvia [expr {$xstart - 1.68}] $yswb
set xvsw [expr {$xstart + 0.3}]
set yvsw [expr {$ystart + 0.3}]
draw::via4 $xvsw $yvsw

puts "core: wiring"

# Rails along the south edge, VDD below VSS
set railvdd [y 0 0]
set railvss [y 0 1]
draw::wire m3 VDD 0.0 [expr {$railvdd - 0.15}] 100.0 [expr {$railvdd + 0.15}]
draw::wire m3 VSS 0.0 [expr {$railvss - 0.15}] 100.0 [expr {$railvss + 0.15}]

# Supplies
draw::net VSS {
    0 1 {MK2.E MD2.E MK1.E MD1.E TAP1.T SWITCHTAP.T RESETTAP.T}
    1 8 {CASCTAP.T}
} {{14.1 0 1}}
draw::net VSS {
    0 1 {}
    1 1 {LN2.Ov LN1.Ov DARKTAP.T}
    2 12 {HOLDTAP.T MSTAP.T}
} {{64.9 0 1 2}}
draw::net VDD {
    0 0 {}
    1 10 {MIRRORTAP.T}
    2 5 {MM2.O MM1.O}
    3 2 {VDDTAP4.T}
    4 2 {MT1.Eu MT2.E VDDTAP5.T}
} {{31.4}}
draw::net VDD {
    0 0 {}
    1 10 {GATETAP.T}
    2 12 {MK.E}
} {{51.5}}
set VSW [draw::net VSW {1 7 {LP2.E LP1.O LOADTAP2.T LOADTAP1.T}} {} [list [list $xvsw 1 $yvsw]]]

# PHI_D and PHI_A between VSS wires at the foot of the cell
set PHI_D [draw::net PHI_D {0 2 {MTD.G MBD.G}} {{85.0}}]
set PHI_A [draw::net PHI_A {0 3 {MTA.G MBA.G}} {{86.0}}]
draw::wire m3 VSS 40.5 [expr {[y 0 4] - 0.15}] 87.3 [expr {[y 0 4] + 0.15}]
draw::tie VSS 40.8 $railvss [y 0 4]
draw::tie VSS 87.0 $railvss [y 0 4]

# OTA
draw::net FOLDL {0 2 {MK2.O} 2 6 {MC1.E MI1A.O}} {{17.1}}
draw::net FOLDR {0 4 {MK1.O} 2 7 {MC2.E MI2A.O}} {{23.3}}
draw::net TAIL {2 10 {MI1A.E MI2B.E MI2A.E MI1B.E TAILTAP.T} 4 1 {MT1.Ou MT2.O}} {{31.95}}
draw::net MIRROR {2 2 {MC1.O MC3.O} 1 7 {MM2.G MM1.G}} {{26.8}}
draw::net TOPR {2 3 {MC4.E MM2.E}}
draw::net TOPLC {2 4 {MC3.E MM1.E}}

# Diode nodes: each drops straight from its half of the pair to its mirror
draw::net DIODER {0 3 {MD2.O} 1 0 {MK2.G MD2.G} 2 8 {MI2B.O}} {{19.75}}
draw::net DIODEL {0 5 {MD1.O} 1 0 {MK1.G MD1.G} 2 9 {MI1B.O}} {{25.9}}
set VBNC [draw::net VBNC {1 6 {MC1.G MC2.G}}]
set VBPC [draw::net VBPC {1 6 {MC4.G MC3.G}}]

# VBP runs east under the dummy row to its pin, clear of C_AZ
set VBP [draw::net VBP {4 0 {MT1.G} 5 0 {MT2.G}} {{2.0 4 5} {47.6 5}}]

# OUT: one trunk at the foot of channel 2 with no trunk beside it, from
# the cascodes to the loop switches, and on to its pin in the south-east
set OUT [draw::net OUT {
    1 4 {SN1.O SC1.E}
    2 0 {MC2.O MC4.O MS.Ev MTN1.E MTN2.E MTP1.E MTP2.E}
} [list [list $xdrop 1 2] {88.0 2}]]

# Cint's OUT drop: down from the array under the lower dummy row, east to
# the switch column, and down to OUT's trunks, clear of N
set yjog [expr {$ybottom + 3.4}]
draw::vertical $xdrop [y 2 0] $yjog OUT
draw::rect m4 [expr {$xout - 0.15}] [expr {$yjog - 0.15}] [expr {$xdrop + 0.15}] [expr {$yjog + 0.15}]
draw::claim m4 OUT [expr {$xout - 0.15}] [expr {$yjog - 0.15}] [expr {$xdrop + 0.15}] [expr {$yjog + 0.15}]
draw::vertical $xout $yjog $yout OUT

# N: the gates of MI2A and MI2B, SN2 and the tab of C_AZ in one short
# trunk over VREF
set N [draw::net N {3 1 {MI2B.G MI2A.G SN2.O}} {} [list [list $xnode 3 $ynode]]]

# Auto-zero and hold-clear switches
set VREF [draw::net VREF {
    1 0 {SN3.E SC3.O SI.O MBA.O MTA.O}
    2 5 {MLR.O}
    3 0 {MI1A.G MI1B.G}
} {{32.5 1 3} {40.2 1 2}}]
set IN [draw::net IN {
    1 2 {SC2.O SI.E MBD.O}
    2 2 {MC.O MLI.O}
} {{45.95}} [list [list 27.5 1 [expr {$yaz + 0.3}]]]]
draw::net MID {1 5 {SN3.O SN1.E} 2 11 {SN2.Ev}} {{33.05}}
draw::net CMID {1 6 {SC1.O SC3.E SC2.E}}
set AZ [draw::net AZ {0 4 {SI.G SN1.G} 2 12 {SN2.Gl}} {{30.85}}]
set AZ_B [draw::net AZ_B {0 5 {SN3.G}}]
set CLR [draw::net CLR {0 2 {SC1.G SC2.G}}]
set CLR_B [draw::net CLR_B {0 3 {SC3.G}}]

# Cint's IN strap to the top of C_AZ's bottom plate
draw::via4 $xin $yinstrap
draw::via4 $xin [expr {$yaz + $big - 0.3}]
draw::vertical $xin [expr {$yaz + $big - 0.3}] $yinstrap IN

# Reset network
set TOP [draw::net TOP {1 6 {MTD.E MTA.E}} {} [list [list $xtopplate 1 $ytopplate]]]
set BOT [draw::net BOT {1 5 {MBA.E MBD.E}} {} [list [list $xbot 1 $ybot]]]
set VTH [draw::net VTH {1 1 {MTD.O}}]

# Dark memory
set G [draw::net G {3 2 {MC.G MS.O MD.E MD.O}} {} [list [list $xtab 3 $ytab]]]
set VBC [draw::net VBC {3 0 {MK.G}} {{50.0}}]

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

# Hold controls one track apart, SAMPLE and SAMPLE_B lowest with VSS
# between them: the channel's minimum inverters drive them, so their load
# and their coupling to each other set the edge that opens the write switch
set SAMPLE [draw::net SAMPLE {1 0 {MTN1.G LN1.G}}]
set SAMPLE_B [draw::net SAMPLE_B {1 2 {MTP1.G LN2.G}}]
set SLOW [draw::net SLOW {1 4 {MLI.G MTN2.G}}]
set SLOW_B [draw::net SLOW_B {1 6 {MLR.G MTP2.G}}]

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
    draw::wire m2 VSS [expr {$x - 0.1}] [expr {[y 2 0] - 0.15}] [expr {$x + 0.1}] $yms
}
set ytap [dict get $draw::device(MSTAP) ytap]
draw::rect m1 58.8 [expr {$ytap - 0.15}] 59.7 [expr {$ytap + 0.15}]
draw::via1 $inshield $ytap
draw::wire m2 VSS [expr {$inshield - 0.1}] [expr {[y 2 10] - 0.15}] [expr {$inshield + 0.1}] $yms

# Keep SW and SWB behind a VSS track from IN under the level shifter
draw::wire m3 VSS 54.2 [expr {[y 2 6] - 0.15}] 69.9 [expr {[y 2 6] + 0.15}]
draw::tie VSS 64.9 [y 2 6] [y 2 12]

# Shield G on VSS: Metal3 beside its trunk, Metal4 up to Chold's plate
lassign [lrange $G 2 3] left right
foreach index {1 3} {
    draw::wire m3 VSS [expr {$left - 0.5}] [expr {[y 3 $index] - 0.15}] [expr {$right + 0.5}] [expr {[y 3 $index] + 0.15}]
}
draw::tie VSS 51.0 [y 3 1] [y 3 3]
draw::via4 51.0 [y 3 1]
draw::via4 51.0 [y 3 3]
draw::tie VSS 64.2 [y 2 12] [y 3 3]
draw::via3 64.2 [y 3 1]

puts "core: labelling ports"
draw::label_port VDD 0.3 $railvdd m3
draw::label_port VSS 0.3 $railvss m3
draw::label_port IN 0.1 [expr {$yaz + 13.5}] m5
foreach {name number x} {
    VBP 5 47.6  VBNC 1 9.0  VBPC 1 24.2
    AZ 0 30.85  AZ_B 0 32.4  CLR 0 35.5  CLR_B 0 36.3  VREF 1 40.2  VTH 1 43.86
    VBC 3 50.0  PHI_D 0 85.0  PHI_A 0 86.0  OUT 2 88.0
} {
    draw::southpin $name [set $name] $number $x
}

# Hold controls drop on Metal2 straight on from a gate, which loads them
# least
foreach {name device} {SAMPLE MTN1  SAMPLE_B MTP1  SLOW MLI  SLOW_B MTP2} {
    draw::southpin $name [set $name] 1 [dict get $draw::device($device) G] m2
}
draw::rect m4 [expr {$xvsw - 0.15}] 0 [expr {$xvsw + 0.15}] $yvsw
draw::label_port VSW $xvsw 0.15 m4

# Write the layout
select top cell
lassign [box values] left bottom right top
puts [format "core: cell is %.2f x %.2f um from (%.2f, %.2f)" \
    [expr {$right - $left}] [expr {$top - $bottom}] $left $bottom]
file mkdir build/layout
gds write build/layout/core.gds
puts "core: wrote build/layout/core.gds"
quit -noprompt
