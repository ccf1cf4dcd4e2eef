# Event comparator layout

# Device sizes from circuits/comparator.spice; H_ is the detector
# name    model          w (um, total)  l (um)  fingers drawn
set sizes {
    MT     {sg13_lv_pmos  2     2     2}
    M1     {sg13_lv_pmos  1     0.5   1}
    M2     {sg13_lv_pmos  1     0.5   1}
    M3     {sg13_lv_nmos  0.5   1     1}
    M4     {sg13_lv_nmos  0.5   1     1}
    M6     {sg13_lv_nmos  0.5   0.5   1}
    M7     {sg13_lv_pmos  1     2     1}
    MOP    {sg13_lv_pmos  0.3   0.13  1}
    MON    {sg13_lv_nmos  0.3   0.13  1}
    H_MN1  {sg13_hv_nmos  0.3   1     1}
    H_MP1  {sg13_hv_pmos  0.3   1     1}
    H_MN2  {sg13_hv_nmos  0.3   0.45  1}
    H_MP2  {sg13_hv_pmos  0.3   0.45  1}
    H_MKP  {sg13_lv_pmos  0.15  0.13  1}
    H_MUP  {sg13_lv_pmos  1     2     1}
    H_MKN  {sg13_lv_nmos  0.15  0.13  1}
    H_MUN  {sg13_lv_nmos  0.5   4     1}
}
set stacks {}
set swapped {}

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here cells.tcl]
set draw::sizes $sizes

puts "comparator: reading circuits/comparator.spice"
set ports [cells::netlist circuits/comparator.spice comparator]
cells::bind $stacks $swapped {TAIL {M1 M2}}
cells::tapcell TAILTAP nsd TAIL

# Build under the name that draw::mos returns to, and rename at the end
cellname rename (UNNAMED) core
load core

puts "comparator: placing transistors"

# Two mirrored bands: the detector and the output inverter below, the
# pair, tail, mirror and second stage above, so that INP and INN reach the
# north edge from the top gate channel. The PMOS rows face each other
# across the VDD channel.
cells::row 1 upright 0.6 0.3 {H_MN1 H_MN2 0.4 H_MKN H_MUN MON}
cells::row 2 flipped 0.3 -0.3 {H_MP1 H_MP2 0.3 H_MKP H_MUP MOP}
cells::row 3 upright 0.3 -0.3 {M1 M2 0.3 TAILTAP 1.3 MT M7}
cells::row 4 flipped 0.6 0.3 {M3 M4 M6}

puts "comparator: routing"
cells::railnet VSS 0 bottom
cells::railnet VDD 2 any
cells::railnet VSS 4 top
cells::strip SUB psd 0 bottom
cells::strip VDD nsd 2 bottom
cells::strip SUB psd 4 top
cells::edge VBN west 1
cells::edge VBP west 1
cells::edge INP north 3
cells::edge INN north 3
cells::edge OUTC east 0
set pins [cells::route comparator]

# Draw the pair's well on TAIL, and the well of the other PMOS and the VDD
# tap strip around it, 0.62 um apart
lassign [draw::extent {M1 M2 TAILTAP} 0] x1 y1 x2 y2
set x2 [expr {$x2 + 0.31}]
draw::rect nwell $x1 $y1 $x2 $y2
lassign [draw::extent {H_MP1 H_MP2 H_MKP H_MUP MOP} 0] left bottom
lassign [draw::extent {MT M7} 0] left lower right top
draw::rect nwell 0 $bottom $cells::width [expr {$y1 - 0.62}]
draw::rect nwell [expr {$x2 + 0.62}] $bottom $cells::width $top

puts "comparator: labelling ports"
cells::report comparator
foreach pin $pins {
    puts [format "comparator: pin %-5s %s at (%.2f, %.2f)" {*}$pin]
}

# Write the layout
cellname rename core comparator
file mkdir build/layout
gds write build/layout/comparator.gds
puts "comparator: wrote build/layout/comparator.gds"
quit -noprompt
