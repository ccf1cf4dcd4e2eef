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

# Routing levels, numbered from the one that clears the bias, and the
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

cellname create channel
load channel

puts "channel: placing the blocks"

# Foot strip, west to east: the bias, the control inverters with the
# comparator above them, and the monostable. The inverters stand east of
# VTH's drop, so their inputs go straight down to the south edge.
set width 100.0
set xbias 0.5
place bias $xbias $foot
lassign [extent bias] x1 y1 xbiasend
set xbiasend [expr {$xbias + $xbiasend}]
set xvref [lindex [locate core VREF] 0]
set xvth [lindex [locate core VTH] 0]
set xvsw [lindex [locate core VSW] 0]
if {$xvth < $xbiasend + 0.15} {error "channel: VTH's drop meets the bias"}
place controls [expr {$xvth + 0.3}] $foot
set xcontrols [lindex $origin(controls) 0]
set xcontrolsend [expr {$xcontrols + [lindex [extent controls] 2]}]

lassign [extent monostable] x1 y1 xmono
place monostable [expr {$width - $xmono}] $foot
set xmonostable [lindex $origin(monostable) 0]

# Two tracks between the inverters and the comparator; the comparator sits
# just above them, with INP 0.7 um west of VSW's drop
set t0 [up [expr {[metaltop controls m3] + $clear}]]
set t1 [draw::snap [expr {$t0 + $pitch}]]
lassign [extent comparator m3] x1 ylow
lassign [locate comparator INP] xinp
place comparator [expr {$xvsw - 0.7 - $xinp}] [up [expr {$t1 + $clear - $ylow}]]
set xcomparator [lindex $origin(comparator) 0]
set east [expr {$xcomparator + [lindex [extent comparator] 2]}]

# Columns of the east gap, between the comparator and the monostable; COMP
# keeps a micron from VSSE and from DUMPI's step
set xvbne [expr {$xmonostable - 0.7}]
set xvbpe [expr {$xmonostable - 1.4}]
set xvdde [expr {$xmonostable - 2.1}]
set xdumpi [expr {$xmonostable - 2.8}]
set xcomp [expr {$xmonostable - 3.8}]
set xvsse [expr {$xmonostable - 4.8}]
if {$xvsse - 0.6 < $east} {error "channel: the comparator leaves no room for the east gap's columns"}

# VBPE and VBNE drop to the comparator's west pins over the bias, which has
# no Metal4 east of VREF
set xwestvbpe [expr {$xvref + 0.8}]
set xwestvbne [expr {$xvref + 1.5}]

# Columns beside the inverters: their VDD at the west end, CLRI and CLRB
# between the risers, VSW and VSS through gaps in the inverters' Metal4;
# VSS also passes the comparator between its links and takes its substrate
set xvddcontrols [expr {$xcontrols + 0.24}]
set xclri [expr {([px controls AZB] + [px controls AZI]) / 2.0}]
set xclrb [expr {([px controls AZI] + [px controls SAMPLEB]) / 2.0}]
set xswitch [expr {$xcontrols + 6.38}]
set xvsscontrols [expr {$xcontrols + 12.74}]
set xshield 99.3

# Levels from the first that clears the bias. Levels 0 to 3 end west of
# the comparator; VTH, VBPE, VBNE and VSW cross it, from the first level
# that clears it; six more levels carry the lines that cross the
# monostable, on Metal3 and on Metal5 above.
set base [up [expr {[metaltop bias m3] + $clear}]]
set kcomp [expr {max(4, [above [metaltop comparator m3]])}]
set mono [expr {max($kcomp + 4, [above [metaltop monostable m3]])}]
proc high {index} { level [expr {$::mono + $index}] }
foreach {x index} [list [lindex [locate core OUT] 0] 0 $xshield 1] {
    set reach [metaltop monostable m4 [expr {$x - 0.5}] [expr {$x + 0.5}]]
    if {$reach > [high $index] - 0.15 - 0.21} {error "channel: Metal4 of the monostable under the column at $x"}
}

# Core on top, its VDD rail clear of the highest track
set ky [draw::snap [expr {[high 5] + 0.15 + 0.21 - 0.2}]]
place core 0.0 $ky
puts [format "channel: levels from %.2f, across the comparator from %.2f, above the monostable from %.2f, the core at %.2f" \
    $base [level $kcomp] [high 0] $ky]

puts "channel: wiring supplies"

# Bias VSS up the west edge, bias VDD up from its rail between the PMOS rows
set yvss [py core VSS]
set yvdd [py core VDD]
set ybiasvss [py bias VSS]
track VSS $ybiasvss 0.25 [expr {$xbias + 0.3}]
column VSS 0.25 $ybiasvss $yvss [list $ybiasvss $yvss]
column VDD 7.0 [py bias VDD] $yvdd [list [py bias VDD] $yvdd]

# Inverters' rails straight up to the core's
column VDD $xvddcontrols [py controls VDD] $yvdd [list [py controls VDD] $yvdd]
column VSS $xvsscontrols [py controls VSS] $yvss [list [py controls VSS] $yvss]

# Comparator substrate onto that VSS column through a via stack
set ysub [py comparator SUB]
draw::via1 $xvsscontrols $ysub
draw::rect m2 [expr {$xvsscontrols - 0.3}] [expr {$ysub - 0.15}] [expr {$xvsscontrols + 0.3}] [expr {$ysub + 0.15}]
draw::via2 $xvsscontrols $ysub
draw::wire m3 VSS [expr {$xvsscontrols - 0.3}] [expr {$ysub - 0.15}] [expr {$xvsscontrols + 0.3}] [expr {$ysub + 0.15}]
draw::via3 $xvsscontrols $ysub

# Monostable substrate joined to the inverters' VSS rail on Metal1
set ysub [py monostable SUB]
draw::rect m1 [expr {$xcontrolsend - 0.4}] [expr {$ysub - 0.15}] [expr {$xmonostable + 0.4}] [expr {$ysub + 0.15}]

# Event supplies from the comparator's east end down to the monostable
stub VSSE $xvsse [list $east [py comparator VSS]]
column VSSE $xvsse [py monostable VSS] [py comparator VSS]
stub VSSE $xvsse [list $xmonostable [py monostable VSS]]
stub VDDE $xvdde [list $east [py comparator VDD]]
column VDDE $xvdde [py monostable VDD] [py comparator VDD]
stub VDDE $xvdde [list $xmonostable [py monostable VDD]]

puts "channel: wiring the bias lines"

# Core's bias lines
set x [rise VBPC bias VBPC [level 3]]
track VBPC [level 3] $x [descend VBPC VBPC [level 3]]
set x [rise VBNC bias VBNC [level $kcomp]]
track VBNC [level $kcomp] [descend VBNC VBNC [level $kcomp]] $x
set x [rise VBP bias VBP [high 0]]
track VBP [high 0] $x [descend VBP VBP [high 0]]

# VBC runs above SAMPLEI's level, so its drop ends above SAMPLEI's riser
set x [rise VBC bias VBC [high 3]]
track VBC [high 3] $x [descend VBC VBC [high 3]]

# Event bias lines across the comparator to the east gap, each with a
# branch down to the comparator's west pin
foreach {net pin xwest xgap index} [list \
    VBPE VBP $xwestvbpe $xvbpe [expr {$kcomp + 1}] \
    VBNE VBN $xwestvbne $xvbne [expr {$kcomp + 2}]] {
    set y [level $index]
    set x [rise $net bias $net $y]
    track $net $y $x $xgap
    column $net $xwest [py comparator $pin] $y [list $y]
    stub $net $xwest [list $xcomparator [py comparator $pin]]
    column $net $xgap [py monostable $pin] $y [list $y]
    stub $net $xgap [list $xmonostable [py monostable $pin]]
}

puts "channel: wiring the controls"

# Inputs straight down to the south edge
foreach name {AZ SAMPLE SLOW CLR DUMP_EN} {
    set x [px controls $name]
    draw::rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.45
}

# Auto-zero controls rise west of the comparator
set x [rise AZB controls AZB [level 3]]
track AZB [level 3] $x [descend AZB AZ_B [level 3]]
set x [rise AZI controls AZI [level 2]]
track AZI [level 2] $x [descend AZI AZ [level 2]]

# Clear controls leave the inverters under the comparator, so each runs
# west between the two blocks and rises between the auto-zero risers
foreach {net pin ybelow xcolumn index} [list \
    CLRI CLR $t0 $xclri 1 \
    CLRB CLR_B $t1 $xclrb 0] {
    set y [level $index]
    set x [rise $net controls $net $ybelow]
    track $net $ybelow $x $xcolumn
    column $net $xcolumn $ybelow $y [list $ybelow $y]
    track $net $y $xcolumn [descend $net $pin $y]
}

# Hold controls rise beside the comparator and cross the monostable:
# SAMPLE and SAMPLE_B on narrow Metal3 tracks two levels apart, SLOW and
# SLOW_B on Metal5 between and above them, and none on Metal3 beside the
# core's VDD rail. Their edge opens the dark memory's write switch, and the
# coupling between adjacent tracks doubled the channel's residual, so they
# are kept apart. Each drops on Metal2 into its Metal2 core pin.
foreach {net pin index layer} {
    SAMPLEI SAMPLE 2 m3
    SLOWB SLOW_B 3 m5
    SLOWI SLOW 4 m3
    SAMPLEB SAMPLE_B 5 m5
} {
    set y [high $index]
    set xcore [px core $pin]
    lassign [at controls $net] x yp
    if {$layer eq "m3"} {
        column $net $x $yp $y [list $y]
        track $net $y $x $xcore 0.1
    } else {
        column $net $x $yp $y
        upper $net $y $x $xcore
        draw::via3 $xcore $y
        draw::rect m3 [expr {$xcore - 0.3}] [expr {$y - 0.15}] [expr {$xcore + 0.3}] [expr {$y + 0.15}]
        draw::rect m4 [expr {$xcore - 0.3}] [expr {$y - 0.15}] [expr {$xcore + 0.3}] [expr {$y + 0.15}]
    }
    draw::via2 $xcore $y
    draw::wire m2 $net [expr {$xcore - 0.1}] [expr {$y - 0.15}] [expr {$xcore + 0.1}] [expr {$ky + 0.5}]
}

# DUMPI east under the comparator, then a step down onto the monostable's
# pin; the step stays on Metal3 because two Via3 so close would be too near
set x [rise DUMPI controls DUMPI $t0]
set y [py monostable DUMP_EN]
draw::wire m3 DUMPI [expr {$x - 0.25}] [expr {$t0 - 0.15}] [expr {$xdumpi + 0.15}] [expr {$t0 + 0.15}]
draw::wire m3 DUMPI [expr {$xdumpi - 0.15}] [expr {$y - 0.15}] [expr {$xdumpi + 0.15}] [expr {$t0 + 0.15}]
draw::wire m3 DUMPI [expr {$xdumpi - 0.15}] [expr {$y - 0.15}] [expr {$xmonostable + 0.25}] [expr {$y + 0.15}]

puts "channel: wiring the event path"

# VTH down to the south edge, and across to the comparator's INN
column VTH $xvth 0.15 [expr {$ky + 0.3}] [list [level $kcomp]]
set x [rise VTH comparator INN [level $kcomp]]
track VTH [level $kcomp] $xvth $x

# OUT on a narrow track on the lowest level above the monostable, then
# straight down to INP; its drop from the core has VSS on both sides where
# it crosses the phases
set x [descend OUT OUT [high 0]]
set xinp [rise OUT comparator INP [high 0]]
track OUT [high 0] $xinp $x 0.1
# The west one lands on the core's own VSS tie at x 87.0, which has its
# Via3 to the rail already, and a second cut there would be too close.
column VSS [expr {$x - 1.0}] [high 1] $yvss [list [high 1] [high 3] [high 5]]
column VSS [expr {$x + 0.7}] [high 1] $yvss [list [high 1] [high 3] [high 5] $yvss]

# COMP from the comparator's east pin down the east gap to the monostable
stub COMP $xcomp [at comparator OUTC]
column COMP $xcomp [py monostable COMP] [py comparator OUTC]
stub COMP $xcomp [list $xmonostable [py monostable COMP]]

# Phases on their own levels, each between VSS tracks where OUT's drop
# crosses them; the VSS track between OUT and the hold controls starts on
# the inverters' VSS column, and all are joined to the core's VSS rail at
# the east end
set left [expr {[px core PHI_D] - 0.8}]
track VSS [high 1] $xvsscontrols $xshield
draw::via3 $xvsscontrols [high 1]
track VSS [high 3] $left $xshield
track VSS [high 5] $left $xshield
column VSS $xshield [high 1] $yvss [list [high 1] [high 3] [high 5] $yvss]
foreach {net index} {PHI_D 2 PHI_A 4} {
    set y [high $index]
    track $net $y [descend $net $net $y] [rise $net monostable $net $y]
}

# VREF to the south edge; VSW from the core to its level, then down to the
# south edge through a gap in the inverters
column VREF $xvref 0.15 [expr {$ky + 0.3}]
set y [level [expr {$kcomp + 3}]]
column VSW $xvsw $y [expr {$ky + 0.3}] [list $y]
track VSW $y $xswitch $xvsw
column VSW $xswitch 0.15 $y [list $y]

puts "channel: labelling ports"

# South edge
foreach {name x} [list VREF $xvref VTH $xvth VSW $xswitch] {
    edgepin $name $x 0.15 m4
}
foreach name {AZ SAMPLE SLOW CLR DUMP_EN} {
    edgepin $name [px controls $name] 0.15 m4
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
