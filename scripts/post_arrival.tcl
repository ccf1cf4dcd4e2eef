# Single charges landing during a dump

source [file join [file dirname [file normalize [info script]]] post_event.tcl]

# Pulses of an injected current: start, end and charge of each stretch
# above LEVEL, with the charge taken over the whole stretch.
proc event::pulses {times current level} {
    set starts [measure::crossings $times $current $level rise]
    set ends [measure::crossings $times $current $level fall]
    set pulses {}
    foreach start $starts {
        set end [first_after $ends $start]
        if {$end eq ""} {
            error "post_arrival: an injected charge runs to the end of the record"
        }
        set width [expr {$end - $start}]
        set charge [integral $times $current [expr {$start - $width}] [expr {$end + $width}]]
        lappend pulses [list $start $end $charge]
    }
    return $pulses
}

# Change of the packet of each dump that took a single charge, from the
# charge balance between the crossing that started it and the next
# crossing: I (t_next - t_dump) + q = packet + (m - 1) packets of the
# reference, where m counts the dumps in between, any at once set off by a
# large charge included. DUMPS and FALLS are the rises and falls of PHI_D,
# PULSES the injected charges, CURRENT the detector's. The reference
# packet is CURRENT times the mean period of the dumps from REFERENCE_START
# to ARM, the first period left out.
proc event::arrival_changes {dumps falls pulses current reference_start arm} {
    set reference {}
    foreach t $dumps {
        if {$t > $reference_start && $t < $arm} {
            lappend reference $t
        }
    }
    if {[llength $reference] < 3} {
        error "post_arrival: fewer than three dumps before the single charges"
    }
    set period [expr {([lindex $reference end] - [lindex $reference 1]) / ([llength $reference] - 2)}]
    set packet [expr {$current * $period}]
    if {[llength $pulses] == 0} {
        error "post_arrival: no single charge was injected"
    }

    set changes {}
    foreach pulse $pulses {
        lassign $pulse start end charge
        set index -1
        foreach t $dumps {
            if {$t > $start} break
            incr index
        }
        if {$index < 0 || [lindex $dumps $index] < $arm} {
            error "post_arrival: a single charge lands outside a dump after [format %.4g $arm] s"
        }
        set dump [lindex $dumps $index]
        set next {}
        set count 0
        foreach previous [lrange $dumps $index end-1] t [lrange $dumps [expr {$index + 1}] end] {
            incr count
            if {$t - $previous > 0.5 * $period} {
                set next $t
                break
            }
        }
        if {$next eq ""} {
            error "post_arrival: no crossing after the charge at [format %.4g $start] s"
        }
        set leave [first_after $falls $dump]
        if {$leave eq ""} {
            error "post_arrival: the dump at [format %.4g $dump] s runs to the end of the record"
        }
        set change [expr {$current * ($next - $dump) + $charge - $count * $packet}]
        lappend changes [dict create charge $charge before [expr {$leave - $end}] change $change packet $packet]
    }
    return $changes
}

# Figures of one run of the single-charge bench
proc report {folder} {
    set records [measure::read_records [file join $folder steps.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set arrival [lindex [measure::records_of $records arrival] 0]
    if {[llength $arrival] != 4} {
        error "post_arrival: the arrival record needs start, arm, stop and current"
    }
    lassign $arrival start arm stop current
    set table [measure::read_table [file join $folder arrival.dat]]
    set times [measure::column $table time]
    set phi_d [measure::column $table v(phi_d)]
    set half [expr {0.5 * $supply}]
    puts "post_arrival: [llength $times] samples at $supply V"

    # each charge against the dump it landed in
    set pulses [event::pulses $times [measure::column $table injected_current] 1e-9]
    set dumps [measure::crossings $times $phi_d $half rise]
    set falls [measure::crossings $times $phi_d $half fall]
    set index 0
    foreach case [event::arrival_changes $dumps $falls $pulses $current $start $arm] {
        incr index
        puts "charge_${index}_fc = [format %.3f [expr {[dict get $case charge] * 1e15}]]"
        puts "before_${index}_ns = [format %.1f [expr {[dict get $case before] * 1e9}]]"
        puts "change_${index}_fc = [format %.4f [expr {[dict get $case change] * 1e15}]]"
    }
    puts "packet_fc = [format %.3f [expr {[dict get $case packet] * 1e15}]]"
    puts "cpu_s = [format %.1f [event::cpu_seconds [file join $folder run.log]]]"
}

measure::main [info script]
