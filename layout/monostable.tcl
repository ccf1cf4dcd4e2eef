# Dump monostable layout

# Device sizes from circuits/monostable.spice
# Timer units in series are drawn as stacks of series fingers: PULSE_MUA,
# PULSE_MUB and PULSE_MUC are the pulse timer's three strings of four units,
# RECOVER_MU the recovery timer's two units.
# name               model          w (um, total)  l (um)  fingers drawn
set sizes {
    PULSE_MUA        {sg13_lv_pmos  4     2     4}
    PULSE_MUB        {sg13_lv_pmos  4     2     4}
    PULSE_MUC        {sg13_lv_pmos  4     2     4}
    PULSE_MR         {sg13_lv_nmos  0.3   0.13  1}
    PULSE_H_MN1      {sg13_hv_nmos  0.6   1     1}
    PULSE_H_MP1      {sg13_hv_pmos  0.3   0.45  1}
    PULSE_H_MN2      {sg13_hv_nmos  0.3   0.45  1}
    PULSE_H_MP2      {sg13_hv_pmos  0.3   0.45  1}
    PULSE_H_MKP      {sg13_lv_pmos  0.15  0.13  1}
    PULSE_H_MUP      {sg13_lv_pmos  1     2     1}
    PULSE_H_MKN      {sg13_lv_nmos  0.15  0.13  1}
    PULSE_H_MUN      {sg13_lv_nmos  0.5   4     1}
    RECOVER_MU       {sg13_lv_pmos  2     2     2}
    RECOVER_MR       {sg13_lv_nmos  0.3   0.13  1}
    RECOVER_MK       {sg13_lv_nmos  8     2     4}
    RECOVER_H_MN1    {sg13_hv_nmos  0.3   1     1}
    RECOVER_H_MP1    {sg13_hv_pmos  0.3   0.45  1}
    RECOVER_H_MN2    {sg13_hv_nmos  0.3   0.45  1}
    RECOVER_H_MP2    {sg13_hv_pmos  0.3   0.45  1}
    RECOVER_H_MKP    {sg13_lv_pmos  0.15  0.13  1}
    RECOVER_H_MUP    {sg13_lv_pmos  1     2     1}
    RECOVER_H_MKN    {sg13_lv_nmos  0.15  0.13  1}
    RECOVER_H_MUN    {sg13_lv_nmos  0.5   4     1}
    RECOVER_HW_MN1   {sg13_hv_nmos  1.5   0.45  1}
    RECOVER_HW_MP1   {sg13_hv_pmos  0.15  4     1}
    RECOVER_HW_MN2   {sg13_hv_nmos  0.3   0.45  1}
    RECOVER_HW_MP2   {sg13_hv_pmos  0.3   0.45  1}
    RECOVER_HW_MKP   {sg13_lv_pmos  0.15  0.13  1}
    RECOVER_HW_MUP   {sg13_lv_pmos  1     2     1}
    RECOVER_HW_MKN   {sg13_lv_nmos  0.15  0.13  1}
    RECOVER_HW_MUN   {sg13_lv_nmos  0.5   4     1}
}

# Logic: minimum devices, wider PMOS on the outputs
foreach name {FIRE_MPA FIRE_MPB FIRE_MPC FIREI_MP ACTIVE_MPA ACTIVE_MPB
              BUSY_MPA1 BUSY_MPA2 BUSY_MPB WAITI_MP DGATE_MPA DGATE_MPB DGATE_MPC} {
    dict set sizes $name {sg13_lv_pmos 0.15 0.13 1}
}
foreach name {D_MP A_MPA A_MPB E_MP} {
    dict set sizes $name {sg13_lv_pmos 0.3 0.13 1}
}
foreach name {FIRE_MNA FIRE_MNB FIRE_MNC FIREI_MN ACTIVE_MNA ACTIVE_MNB BUSY_MNA1 BUSY_MNA2
              BUSY_MNB WAITI_MN DGATE_MNA DGATE_MNB DGATE_MNC D_MN A_MNA A_MNB E_MN} {
    dict set sizes $name {sg13_lv_nmos 0.15 0.13 1}
}
set stacks {
    PULSE_MUA  {PULSE_MUA1 PULSE_MUA2 PULSE_MUA3 PULSE_MUA4}
    PULSE_MUB  {PULSE_MUB1 PULSE_MUB2 PULSE_MUB3 PULSE_MUB4}
    PULSE_MUC  {PULSE_MUC1 PULSE_MUC2 PULSE_MUC3 PULSE_MUC4}
    RECOVER_MU {RECOVER_MU1 RECOVER_MU2}
}
set swapped {PULSE_MUB PULSE_MUC RECOVER_MU}

# MIM sides (um): the pulse ramp's 7 fF and the recovery ramp's 2.3 fF
set pulsecap 2.1
set recovercap 1.2

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here cells.tcl]
set draw::sizes $sizes

puts "monostable: reading circuits/monostable.spice"
set ports [cells::netlist circuits/monostable.spice monostable]
cells::bind $stacks $swapped

# Build under the name that draw::mos returns to, and rename at the end
cellname rename (UNNAMED) core
load core

puts "monostable: placing transistors"

# Recovery timer at the foot, its ramp on one trunk in channel 1: the
# detectors' gates, the units turned upright and the reset device turned
# flipped all reach it, and the sink is turned to join the reset device there
cells::row 2 flipped 0.3 -0.3 {
    RECOVER_HW_MP1 RECOVER_H_MP1 0.3 RECOVER_MU^ 0.3 RECOVER_H_MP2 RECOVER_HW_MP2 0.3
    RECOVER_H_MKP RECOVER_H_MUP RECOVER_HW_MKP RECOVER_HW_MUP
}
cells::row 1 upright 0.6 0.3 {
    RECOVER_HW_MN1 RECOVER_H_MN1 0.4 RECOVER_MR^ RECOVER_MK^ 0.4
    RECOVER_H_MN2 RECOVER_HW_MN2 0.4 RECOVER_H_MKN RECOVER_H_MUN RECOVER_HW_MKN RECOVER_HW_MUN
}

# Pulse timer's twelve units side by side and turned, so that their ramp
# ends meet the reset device in channel 3
cells::row 3 upright 0.3 -0.3 {PULSE_MUA^ PULSE_MUB^ PULSE_MUC^}

# Logic with the pulse detector in the middle, NMOS under PMOS, the trigger
# at the west end and the phases and EVENT at the east end
cells::row 5 flipped 0.3 -0.3 {
    FIRE_MPA FIRE_MPB FIRE_MPC FIREI_MP ACTIVE_MPA ACTIVE_MPB BUSY_MPA1 BUSY_MPA2 BUSY_MPB 0.3
    PULSE_H_MP1 PULSE_H_MP2 0.3 PULSE_H_MKP PULSE_H_MUP
    2.55 WAITI_MP DGATE_MPA DGATE_MPB DGATE_MPC D_MP A_MPA A_MPB E_MP
}
cells::row 4 upright 0.6 0.3 {
    FIRE_MNA=FIRE_MPA FIRE_MNB=FIRE_MPB FIRE_MNC=FIRE_MPC FIREI_MN=FIREI_MP
    ACTIVE_MNA=ACTIVE_MPA ACTIVE_MNB=ACTIVE_MPB BUSY_MNA1=BUSY_MPA1 BUSY_MNA2=BUSY_MPA2
    BUSY_MNB=BUSY_MPB PULSE_MR 0.4 PULSE_H_MN1=PULSE_H_MP1 PULSE_H_MN2=PULSE_H_MP2 0.4
    PULSE_H_MKN=PULSE_H_MKP PULSE_H_MUN WAITI_MN=WAITI_MP DGATE_MNA=DGATE_MPA
    DGATE_MNB=DGATE_MPB DGATE_MNC=DGATE_MPC D_MN=D_MP A_MNA=A_MPA A_MNB=A_MPB E_MN=E_MP
}

# Ramp capacitors over their timers, bottom plates on VSS
cells::cap RECOVER_C 3.0 2 -2.0 $recovercap
cells::cap PULSE_C 8.0 4 -0.5 $pulsecap

puts "monostable: routing"
cells::quiet {PULSE_RAMP RECOVER_RAMP}
cells::railnet VSS 0 bottom
cells::railnet VDD 5 top
cells::strip SUB psd 0 bottom
cells::strip VDD nsd 2 bottom
cells::strip SUB psd 3 bottom
cells::strip VDD nsd 5 top
cells::edge COMP west 4
cells::edge DUMP_EN west 4
cells::edge VBN west 1
cells::edge VBP west 2
cells::edge PHI_D north 5
cells::edge PHI_A north 5
cells::edge EVENT east 5
set pins [cells::route monostable]

# Draw the wells: one over the timers' PMOS rows and their tap strip, one
# over the logic's PMOS row and the top strip
set lower [lindex [draw::extent [cells::members 2] 0] 1]
set upper [lindex [draw::extent [cells::members 3] 0] 3]
draw::rect nwell 0 $lower $cells::width $upper
set lower [lindex [draw::extent [cells::members 5] 0] 1]
draw::rect nwell 0 $lower $cells::width [expr {$cells::top + 0.31}]

puts "monostable: labelling ports"
cells::report monostable
foreach pin $pins {
    puts [format "monostable: pin %-7s %s at (%.2f, %.2f)" {*}$pin]
}

# Write the layout
cellname rename core monostable
file mkdir build/layout
gds write build/layout/monostable.gds
puts "monostable: wrote build/layout/monostable.gds"
quit -noprompt
