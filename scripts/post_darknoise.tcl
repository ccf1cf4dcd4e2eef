# Dark memory sampled noise

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Return the one record of KEYWORD, which must hold COUNT positive numbers
proc single_record {records keyword count} {
    set found [measure::records_of $records $keyword]
    if {[llength $found] != 1} {
        error "post_darknoise: [llength $found] '$keyword' records, not one"
    }
    set numbers [lindex $found 0]
    if {[llength $numbers] != $count} {
        error "post_darknoise: '$keyword' needs $count numbers, not [llength $numbers]"
    }
    foreach value $numbers {
        if {$value <= 0} {
            error "post_darknoise: '$keyword' holds $value, not a positive number"
        }
    }
    return $numbers
}

# Current noise frozen in the copier from the noise records of one run
proc report {folder} {
    set records [measure::read_records [file join $folder noise.txt]]
    lassign [single_record $records copier 3] current gm gms
    set gate [single_record $records gate_rms 1]

    # reject a switch whose noise model misses kT/C
    set check [single_record $records check_rms 1]
    set ideal [single_record $records check_ktc 1]
    set ratio [expr {$check / $ideal}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        error "post_darknoise: kT/C check reads [format %.3f $ratio] of sqrt(kT/C)"
    }

    # the two auto-zero samples are independent
    set samples [measure::records_of $records az_rms]
    if {[llength $samples] != 2} {
        error "post_darknoise: [llength $samples] 'az_rms' records, not two"
    }
    set power 0.0
    foreach sample $samples {
        if {[llength $sample] != 1 || [lindex $sample 0] <= 0} {
            error "post_darknoise: 'az_rms' needs one positive number, not '$sample'"
        }
        set power [expr {$power + [lindex $sample 0] ** 2}]
    }

    set gate_noise [expr {$gm * $gate}]
    set source_noise [expr {$gms * sqrt($power)}]
    set total [expr {hypot($gate_noise, $source_noise)}]
    puts "copier_nut_mv = [format %.2f [expr {$current / $gm * 1e3}]]"
    puts "copier_ut_mv = [format %.2f [expr {$current / $gms * 1e3}]]"
    puts "check_ktc_ratio = [format %.3f $ratio]"
    puts "gate_noise_pa = [format %.2f [expr {$gate_noise * 1e12}]]"
    puts "source_noise_pa = [format %.2f [expr {$source_noise * 1e12}]]"
    puts "noise_rms_pa = [format %.2f [expr {$total * 1e12}]]"
    puts "noise_3sigma_pa = [format %.2f [expr {3 * $total * 1e12}]]"
}

measure::main [info script]
