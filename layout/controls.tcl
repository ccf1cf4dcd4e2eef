# Control inverters layout

# Device sizes from circuits/controls.spice, one NMOS and one PMOS a stage:
# model, w (um, total), l (um), fingers drawn
set stages {AZ1 AZ2 SA1 SA2 SL1 SL2 CL1 CL2 DE1 DE2}
set sizes {}
foreach stage $stages {
    dict set sizes ${stage}N {sg13_lv_nmos  0.15  0.13  1}
    dict set sizes ${stage}P {sg13_lv_pmos  0.3   0.13  1}
}

# Stages in pairs, with the input, middle and output nets of each
set pairs {
    AZ1 AZ2 AZ      AZB     AZI
    SA1 SA2 SAMPLE  SAMPLEB SAMPLEI
    SL1 SL2 SLOW    SLOWB   SLOWI
    CL1 CL2 CLR     CLRB    CLRI
    DE1 DE2 DUMP_EN DUMPB   DUMPI
}
set internal {DUMPB}

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here cells.tcl]
set draw::sizes $sizes

# Build under the name that draw::mos returns to, and rename at the end
puts "controls: building cell controls"
cellname rename (UNNAMED) core
load core

# Stage pitch, and heights of the rails, of the NMOS and PMOS contacts and
# of the three Metal3 tracks between the rows
set pitch 1.6
set x0 1.05
set yvss 0.0
set ycn 1.1
set tracks {1.95 2.55 3.15}
set ycp 3.5
set yvdd 4.3
set width [expr {$x0 + ([llength $stages] - 1) * $pitch + 1.3}]

# Draw one stage: the NMOS upright below, the PMOS flipped above
# The gates join on a Metal1 line between the rows. The drains join on a
# Metal2 column whose vias sit below the NMOS and above the PMOS, because a
# via on a minimum device's contact comes too close to its gate contact.
proc stage {name x} {
    draw::mos ${name}N 1 [expr {$x - 0.435}] $::ycn
    draw::mos ${name}P 2 [expr {$x - 0.715}] $::ycp 1
    cells::drop ${name}N O [expr {$::yvss + 0.3}]
    cells::drop ${name}P O $::yvdd

    # Join the gates
    set gate [dict get $draw::device(${name}N) G]
    set bottom [dict get $draw::device(${name}N) yg]
    set top [dict get $draw::device(${name}P) yg]
    draw::rect m1 [expr {$gate - 0.1}] $bottom [expr {$gate + 0.1}] $top

    # Join the drains
    set xn [dict get $draw::device(${name}N) E]
    set xp [dict get $draw::device(${name}P) E]
    set yn [expr {$::ycn - 0.4}]
    set yp [expr {$::ycp + 0.4}]
    draw::rect m1 [expr {$xn - 0.11}] $yn [expr {$xn + 0.11}] $::ycn
    draw::rect m1 [expr {$xp - 0.11}] $::ycp [expr {$xp + 0.11}] $yp
    draw::via1 $xn $yn
    draw::via1 $xp $yp
    draw::rect m2 [expr {min($xn, $xp) - 0.1}] [expr {$yn - 0.15}] [expr {max($xn, $xp) + 0.1}] [expr {$yp + 0.15}]
}

# Take a stage's gate up to Metal3 at height y, east of the gate line;
# returns the via's x
proc gatevia {name y} {
    set gate [dict get $draw::device(${name}N) G]
    set x [expr {$gate + 0.45}]
    draw::rect m1 $gate [expr {$y - 0.08}] $x [expr {$y + 0.08}]
    draw::via1 $x $y
    draw::rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    draw::via2 $x $y
    return $x
}

# Take a stage's drain column up to Metal3 at height y; returns the via's x
proc drainvia {name y} {
    set xn [dict get $draw::device(${name}N) E]
    set xp [dict get $draw::device(${name}P) E]
    set x [draw::snap [expr {($xn + $xp) / 2.0}]]
    draw::via2 $x $y
    return $x
}

# Draw a Metal3 pad with a Via3 on it, for a lead
proc pad {x y} {
    draw::rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    draw::via3 $x $y
}

puts "controls: placing transistors"
set x $x0
foreach stage $stages {
    stage $stage $x
    set x [expr {$x + $pitch}]
}

# Draw the rails, VSS along the south edge and VDD along the north edge,
# and the PMOS well
cells::rail VSSTAP 0 psd 0.0 $width $yvss 2.0
cells::rail VDDTAP 3 nsd 0.0 $width $yvdd 2.0
set ytop [expr {$yvdd + 0.3}]
set names {}
foreach stage $stages {
    lappend names ${stage}P
}
draw::rect nwell {*}[draw::extent [concat $names VDDTAP] 0.31]

puts "controls: wiring"
lassign $tracks ya yb yi
set leads {}
foreach {first second input middle output} $pairs {
    # Bring the input from the south edge
    set xa [gatevia $first $ya]
    pad $xa $ya
    lappend leads $input $xa $ya $yvss

    # Run the middle net along its track to the second gate
    set xd [drainvia $first $yb]
    set xg [gatevia $second $yb]
    draw::rect m3 [expr {$xd - 0.25}] [expr {$yb - 0.15}] [expr {$xg + 0.25}] [expr {$yb + 0.15}]
    if {$middle ni $internal} {
        draw::via3 $xd $yb
        lappend leads $middle $xd $yb $ytop
    }

    # Take the output to the north edge
    set xo [drainvia $second $yi]
    pad $xo $yi
    lappend leads $output $xo $yi $ytop
}

puts "controls: labelling ports"
cells::report controls
set pins {}
foreach {name y} [list VSS [expr {$yvss + 0.15}] VDD [expr {$yvdd + 0.15}]] {
    cells::pin $name m3 0.15 $y
    lappend pins [list $name m3 0.15 [draw::snap $y]]
}
foreach {name x y edge} $leads {
    lappend pins [cells::lead $name $x $y $edge]
}
foreach pin $pins {
    puts [format "controls: pin %-7s %s at (%.2f, %.2f)" {*}$pin]
}

# Write the layout
cellname rename core controls
file mkdir build/layout
gds write build/layout/controls.gds
puts "controls: wrote build/layout/controls.gds"
quit -noprompt
