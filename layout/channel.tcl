# Channel layout

set here [file dirname [info script]]
source [file join $here draw.tcl]

# Routing pitch, a wire's clearance from the metal below it, and the lift
# of the foot strip that keeps its implants inside the cell (um)
set pitch 0.6
set clear 0.36
set foot 0.03

puts "channel: reading the blocks"
gds readonly true
gds noduplicates true
foreach block {core bias controls comparator monostable} {
    set path build/layout/$block.gds
    if {![file exists $path]} {error "channel: $path is missing; run make layout"}
    gds read $path
}

# Port label of the channel, noted for the list printed at the end
set ports {}
proc edgepin {name x y layer} {
    draw::label_port $name $x $y $layer
    lappend ::ports [list $name $layer [draw::snap $x] [draw::snap $y]]
}

# Pin of a block in its own coordinates, from its label
proc locate {block name} {
    load $block
    box values -999um -999um -999um -999um
    findlabel $name
    lassign [box values] x y
    if {[cellname list exists channel] ne 0} {load channel}
    if {$x < -900} {error "channel: $block has no label $name"}
    list $x $y
}

# Bounding box of a block, or of its paint on some layers between x1 and x2
proc extent {block {layers ""} {x1 -999} {x2 999}} {
    load $block
    box values 0 0 0 0
    select top cell
    set found [box values]
    if {$layers ne ""} {
        lassign $found left bottom right top
        box values ${x1}um ${bottom}um ${x2}um ${top}um
        select clear
        select area $layers
        set found [select bbox]
    }
    select clear
    if {[cellname list exists channel] ne 0} {load channel}
    return $found
}

# Place a block by its origin
proc place {block x y} {
    set ::origin($block) [list $x $y]
    load channel
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $block child 0 0
    puts [format "channel: %-10s at (%.2f, %.2f)" $block $x $y]
}

# Pin of a placed block in channel coordinates
proc at {block name} {
    lassign [locate $block $name] x y
    lassign $::origin($block) dx dy
    list [draw::snap [expr {$x + $dx}]] [draw::snap [expr {$y + $dy}]]
}
proc px {block name} { lindex [at $block $name] 0 }
proc py {block name} { lindex [at $block $name] 1 }

# Highest Metal3 or Metal4 of a placed block, over its width or between two
# x in channel coordinates
proc metaltop {block {layers m3,m4} {x1 ""} {x2 ""}} {
    lassign $::origin($block) dx dy
    if {$x1 eq ""} {
        set found [extent $block $layers]
    } else {
        set found [extent $block $layers [expr {$x1 - $dx}] [expr {$x2 - $dx}]]
    }
    if {[llength $found] < 4} {return -1e9}
    expr {$dy + [lindex $found 3]}
}

# Routing levels, numbered from the one that clears the comparator, and the
# first level that clears a height
proc level {index} { draw::snap [expr {$::base + $index * $::pitch}] }
proc up {value} { expr {ceil($value * 20.0 - 1e-6) / 20.0} }
proc above {y} {
    expr {max(0, int(ceil(($y + $::clear - $::base) / $::pitch - 1e-6)))}
}

# Metal3 track of a net between two x, with its ends past the vias
proc track {net y x1 x2 {half 0.15}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    draw::wire m3 $net [expr {$x1 - 0.25}] [expr {$y - $half}] [expr {$x2 + 0.25}] [expr {$y + $half}]
}

# Metal5 line of a net between two columns, with a Via4 at each end
proc upper {net y x1 x2} {
    draw::rect m5 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.1}]
    draw::via4 $x1 $y
    draw::via4 $x2 $y
}

# Metal4 column of a net from y1 to y2, with a Via3 at each height in vias
proc column {net x y1 y2 {vias {}}} {
    draw::vertical $x $y1 $y2 $net
    foreach y $vias {draw::via3 $x $y}
}

# Metal3 stub from a column to a block's pin on its edge
proc stub {net x pin} {
    lassign $pin xp yp
    track $net $yp $x $xp
    draw::via3 $x $yp
}

# Drop from a core pin on Metal4 to a track; returns the pin's x
proc descend {net name y} {
    set x [px core $name]
    column $net $x $y [expr {$::ky + 0.3}] [list $y]
    return $x
}

# Rise from a strip block's Metal4 pin to a track; returns the pin's x
proc rise {net block name y} {
    lassign [at $block $name] x yp
    column $net $x $yp $y [list $y]
    return $x
}

# Rise with a Metal4 jog just above the block, for a pin that sits too
# close to a core pin's drop
proc jog {net block name dx yjog y {vias 1}} {
    lassign [at $block $name] x yp
    set xt [expr {$x + $dx}]
    draw::vertical $x $yp $yjog $net
    draw::rect m4 [expr {min($x, $xt) - 0.15}] [expr {$yjog - 0.15}] [expr {max($x, $xt) + 0.15}] [expr {$yjog + 0.15}]
    column $net $xt $yjog $y [expr {$vias ? [list $y] : {}}]
    return $xt
}

cellname create channel
load channel

puts "channel: placing the blocks"

# Foot strip, west to east: the bias with the control inverters on its east
# end, the comparator and the monostable
set width 100.0
set xbias 0.5
place bias $xbias $foot
lassign [extent bias] x1 y1 xbiasend
set xbiasend [expr {$xbias + $xbiasend}]

# Small channel over the bias: the inverters' inputs run west to the edge,
# VBC, VBNE and VBPE east to the gap before the comparator
set small {}
set y [up [expr {[metaltop bias] + $clear}]]
for {set i 0} {$i < 6} {incr i} {
    lappend small [draw::snap [expr {$y + $i * $pitch}]]
}
lassign $small t1 t2 t3 t4 t5 t6
lassign [extent controls] x1 y1 xcontrols
place controls [expr {$xbiasend - $xcontrols}] [up [expr {$t6 + 0.15 + 0.25}]]
set xcontrols [lindex $origin(controls) 0]

# The comparator sits between VTH's drop to the south edge and VSW's;
# VREF drops between the bias and VTH
lassign [extent monostable] x1 y1 xmono
place monostable [expr {$width - $xmono}] $foot
set xmonostable [lindex $origin(monostable) 0]
set xvref [lindex [locate core VREF] 0]
set xvth [lindex [locate core VTH] 0]
set xvsw [lindex [locate core VSW] 0]
place comparator [expr {$xvth + 0.94}] $foot
set xcomparator [lindex $origin(comparator) 0]
set east [expr {$xcomparator + [lindex [extent comparator] 2]}]
if {$east > $xvsw - 0.5} {error "channel: the comparator reaches VSW's drop"}

# Columns in the gaps beside the comparator; COMP keeps a micron from the
# supplies beside it
set xvbc 40.9
set xwestvbne 41.6
set xwestvbpe 42.3
set xcomp 61.0
set xvdde 62.2
set xvbne 63.4
set xvbpe 64.4
set xdumpi 65.4
set xdumpstep 48.75
set xshield 99.3
if {$xdumpi > $xmonostable - 0.6} {error "channel: the monostable covers the gap's columns"}

# Levels 0 to 2 run only east of the inverters, from level 3 up the lines
# cross them, and six levels from the first that clears the monostable
# carry the lines that cross it, on Metal3 and on Metal5 above. The levels
# start where both the comparator and, three levels lower, the inverters
# are cleared.
set base [up [expr {max([metaltop comparator] + $clear, [metaltop controls] + $clear - 3 * $pitch)}]]
if {[above [metaltop controls]] > 3} {error "channel: the inverters stand above level 3"}
set mono [expr {max(5, [above [metaltop monostable m3]])}]
proc high {index} { level [expr {$::mono + $index}] }
foreach {x index} [list [lindex [locate core OUT] 0] 0 $xshield 1] {
    set reach [metaltop monostable m4 [expr {$x - 0.5}] [expr {$x + 0.5}]]
    if {$reach > [high $index] - 0.15 - 0.21} {error "channel: Metal4 of the monostable under the column at $x"}
}

# Core on top, its VDD rail clear of the highest track
set ky [draw::snap [expr {[high 5] + 0.15 + 0.21 - 0.2}]]
place core 0.0 $ky
puts [format "channel: levels from %.2f, above the monostable from %.2f, the core at %.2f" \
    $base [high 0] $ky]

puts "channel: wiring supplies"

# Bias VSS up the west edge, bias VDD up through the small channel
set yvss [py core VSS]
set yvdd [py core VDD]
set ybiasvss [py bias VSS]
track VSS $ybiasvss 0.25 [expr {$xbias + 0.3}]
column VSS 0.25 $ybiasvss $yvss [list $ybiasvss $yvss]
column VDD 7.0 [py bias VDD] $yvdd [list [py bias VDD] $yvdd]

# Control inverters' rails on columns at their two ends
set x [expr {$xcontrols + 0.2}]
column VSS $x [py controls VSS] $yvss [list [py controls VSS] $yvss]
set x [expr {$xbiasend - 0.3}]
column VDD $x [py controls VDD] $yvdd [list [py controls VDD] $yvdd]

# Substrate of the event blocks joined to the bias VSS rail on Metal1
set ysub [py bias VSS]
draw::rect m1 [expr {$xbiasend - 0.1}] [expr {$ysub - 0.15}] [expr {$xcomparator + 0.4}] [expr {$ysub + 0.15}]
draw::rect m1 [expr {$east - 0.4}] [expr {$ysub - 0.15}] [expr {$xmonostable + 0.4}] [expr {$ysub + 0.15}]

# Event supplies: VSSE straight across the gap, VDDE on a column
track VSSE [py comparator VSS] [expr {$east - 0.25}] [expr {$xmonostable + 0.25}]
stub VDDE $xvdde [list $east [py comparator VDD]]
stub VDDE $xvdde [list $xmonostable [py monostable VDD]]
column VDDE $xvdde [py comparator VDD] [py monostable VDD]

puts "channel: wiring the bias lines"

# Core's bias lines
set x [rise VBNC bias VBNC [level 0]]
track VBNC [level 0] [descend VBNC VBNC [level 0]] $x
set x [rise VBP bias VBP [level 3]]
track VBP [level 3] $x [descend VBP VBP [level 3]]
set x [lindex [at bias VBPC] 0]
column VBPC $x [py bias VBPC] [high 5]
upper VBPC [high 5] $x [px core VBPC]
column VBPC [px core VBPC] [high 5] [expr {$ky + 0.3}]

# VBC, VBNE and VBPE leave the bias under the inverters, so they run east
# in the small channel and rise in the gap before the comparator
track VBC $t1 [rise VBC bias VBC $t1] $xvbc
column VBC $xvbc $t1 [level 0] [list $t1 [level 0]]
track VBC [level 0] $xvbc [descend VBC VBC [level 0]]

track VBNE $t2 [rise VBNE bias VBNE $t2] $xwestvbne
column VBNE $xwestvbne [py comparator VBN] [level 2] [list $t2 [level 2]]
stub VBNE $xwestvbne [list $xcomparator [py comparator VBN]]
track VBNE [level 2] $xwestvbne $xvbne
column VBNE $xvbne [py monostable VBN] [level 2] [list [level 2]]
stub VBNE $xvbne [list $xmonostable [py monostable VBN]]

track VBPE $t6 [rise VBPE bias VBPE $t6] $xwestvbpe
column VBPE $xwestvbpe [py comparator VBP] [level 4] [list $t6 [level 4]]
stub VBPE $xwestvbpe [list $xcomparator [py comparator VBP]]
track VBPE [level 4] $xwestvbpe $xvbpe
column VBPE $xvbpe [py monostable VBP] [level 4] [list [level 4]]
stub VBPE $xvbpe [list $xmonostable [py monostable VBP]]

puts "channel: wiring the controls"

# Inputs west along the small channel to the cell's edge
foreach {name y} [list AZ $t1 SAMPLE $t2 SLOW $t3 CLR $t4 DUMP_EN $t5] {
    lassign [at controls $name] x yp
    column $name $x $y $yp [list $y]
    track $name $y 0.25 $x
    edgepin $name 0.15 $y m3
}

# Auto-zero and clear controls; AZB and CLRB below the hold controls, AZI
# above them
set x [rise AZB controls AZB [level 4]]
track AZB [level 4] $x [descend AZB AZ_B [level 4]]
set x [rise CLRB controls CLRB [level 4]]
track CLRB [level 4] $x [descend CLRB CLR_B [level 4]]
set x [rise AZI controls AZI [high 1]]
track AZI [high 1] $x [descend AZI AZ [high 1]]

# CLRI sits 0.37 um west of its core pin, and SLOWI 0.47 um west of AZB's
# drop: each takes a Metal4 jog just above the inverters
set yjog [draw::snap [expr {[metaltop controls] + 0.3}]]
jog CLRI controls CLRI [expr {[px core CLR] - [px controls CLRI]}] $yjog [expr {$ky + 0.3}] 0

# Hold controls above the monostable: SAMPLE and SAMPLE_B on narrow Metal3
# tracks two levels apart, SLOW and SLOW_B on Metal5 between and above
# them, and none on Metal3 beside the core's VDD rail. Their edge opens the
# dark memory's write switch, and the coupling between adjacent tracks
# doubled the channel's residual, so they are kept apart. Each drops on
# Metal2 into its Metal2 core pin.
foreach {net pin index layer} {
    SAMPLEI SAMPLE 2 m3
    SLOWB SLOW_B 3 m5
    SLOWI SLOW 4 m3
    SAMPLEB SAMPLE_B 5 m5
} {
    set y [high $index]
    set xcore [px core $pin]
    if {$net eq "SLOWI"} {
        set x [jog $net controls $net -0.33 $yjog $y]
    } elseif {$layer eq "m3"} {
        set x [rise $net controls $net $y]
    } else {
        lassign [at controls $net] x yp
        column $net $x $yp $y
    }
    if {$layer eq "m3"} {
        track $net $y $x $xcore 0.1
    } else {
        upper $net $y $x $xcore
        draw::via3 $xcore $y
        draw::rect m3 [expr {$xcore - 0.3}] [expr {$y - 0.15}] [expr {$xcore + 0.3}] [expr {$y + 0.15}]
        draw::rect m4 [expr {$xcore - 0.3}] [expr {$y - 0.15}] [expr {$xcore + 0.3}] [expr {$y + 0.15}]
    }
    draw::via2 $xcore $y
    draw::wire m2 $net [expr {$xcore - 0.1}] [expr {$y - 0.15}] [expr {$xcore + 0.1}] [expr {$ky + 0.5}]
}

# DUMPI over the inverters, then down past OUT to VBP's level once VBP has
# ended, and east to the monostable, so that it runs beside no part of OUT
set x [rise DUMPI controls DUMPI [high 1]]
track DUMPI [high 1] $x $xdumpstep
column DUMPI $xdumpstep [level 3] [high 1] [list [level 3] [high 1]]
track DUMPI [level 3] $xdumpstep $xdumpi
column DUMPI $xdumpi [level 3] [py monostable DUMP_EN] [list [level 3]]
stub DUMPI $xdumpi [list $xmonostable [py monostable DUMP_EN]]

puts "channel: wiring the event path"

# VTH down to the south edge, and across to the comparator's INN
column VTH $xvth 0.15 [expr {$ky + 0.3}] [list [level 1]]
lassign [at comparator INN] x yp
track VTH [level 1] $xvth $x
column VTH $x $yp [level 1] [list [level 1]]

# OUT on a narrow track on the lowest level above the monostable, then
# straight down to INP; its drop from the core has VSS on both sides where
# it crosses the phases
set x [descend OUT OUT [high 0]]
lassign [at comparator INP] xinp yp
track OUT [high 0] $xinp $x 0.1
column OUT $xinp $yp [high 0] [list [high 0]]
# The west one lands on the core's own VSS tie at x 87.0, which has its
# Via3 to the rail already, and a second cut there would be too close.
column VSS [expr {$x - 1.0}] [high 1] $yvss [list [high 1] [high 3] [high 5]]
column VSS [expr {$x + 0.7}] [high 1] $yvss [list [high 1] [high 3] [high 5] $yvss]

# COMP up the east gap to the monostable
stub COMP $xcomp [at comparator OUTC]
column COMP $xcomp [py comparator OUTC] [py monostable COMP]
stub COMP $xcomp [list $xmonostable [py monostable COMP]]

# Phases on their own levels, each between VSS tracks where OUT's drop
# crosses them; the VSS tracks are joined to the core's VSS rail at the
# east end, and the one between OUT and the hold controls runs on from
# DUMPI's end
set left [expr {[px core PHI_D] - 0.8}]
track VSS [high 1] [expr {$xdumpstep + 1.0}] $xshield
track VSS [high 3] $left $xshield
track VSS [high 5] $left $xshield
column VSS $xshield [high 1] $yvss [list [high 1] [high 3] [high 5] $yvss]
foreach {net index} {PHI_D 2 PHI_A 4} {
    set y [high $index]
    track $net $y [descend $net $net $y] [rise $net monostable $net $y]
}

# References and the switch rail to the south edge
column VREF $xvref 0.15 [expr {$ky + 0.3}]
column VSW $xvsw 0.15 [expr {$ky + 0.3}]

puts "channel: labelling ports"

# South edge
foreach {name x} [list VREF $xvref VTH $xvth VSW $xvsw] {
    edgepin $name $x 0.15 m4
}
set x [px bias IBIAS]
draw::rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.45
edgepin IBIAS $x 0.15 m4

# West edge: the core's rails and IN
foreach {name y} [list VDD $yvdd VSS $yvss] {
    draw::rect m3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    edgepin $name 0.15 $y m3
}
set yin [py core IN]
draw::rect m5 0 [expr {$yin - 0.5}] 0.3 [expr {$yin + 0.5}]
edgepin IN 0.15 $yin m5

# East edge: the monostable's supplies and EVENT
foreach {name pin} {VDDE VDD VSSE VSS EVENT EVENT} {
    set y [py monostable $pin]
    draw::rect m3 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    edgepin $name [expr {$width - 0.15}] $y m3
}
foreach pin $ports {
    puts [format "channel: pin %-7s %s at (%.2f, %.2f)" {*}$pin]
}

# Write the layout
set height [expr {$ky + [lindex [extent core] 3]}]
puts [format "channel: cell is %.2f x %.2f um" $width $height]
file mkdir build/layout
gds write build/layout/channel.gds
puts "channel: wrote build/layout/channel.gds"
quit -noprompt
