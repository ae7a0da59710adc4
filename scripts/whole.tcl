#!/usr/bin/env tclsh
# Whole-macro bench

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts measure.tcl]
source [file join $scripts simulate.tcl]
source [file join $scripts noise.tcl]

namespace eval whole {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable deck benches/whole.sp
    variable case tests/cases/whole.case
    # Node extremes that the deck prints after the line clear
    variable extremes {bucket_min_v bucket_max_v iin_max_v col_min_v col_max_v out_min_v out_max_v supply_v}
}

# Outputs of the judged bins, from rows of (bin, output, VALID)
proc whole::judged {case rows} {
    set first [dict get $case valid_from]
    set result {}
    foreach row $rows {
        lassign $row bin output
        if {int($bin) >= $first} {
            lappend result [list $bin $output]
        }
    }
    return $result
}

# Figures of a finished transient from the files it wrote in its folder
proc whole::transient {folder} {
    variable root
    variable case
    set caseData [measure::expand_case [measure::read_case [file join $root $case]]]
    set rows [measure::read_rows [file join $folder whole.dat] 3]
    measure::check_valid $caseData $rows
    set outputs [judged $caseData $rows]
    set function [measure::function_error $caseData $outputs]
    set zeros [measure::zero_outputs $caseData $outputs]
    set pulses [measure::pulse_spread [measure::read_rows [file join $folder phi3.dat] 2]]
    set residual 0.0
    foreach value $zeros {
        set residual [expr {max($residual, abs($value))}]
    }
    return [list \
        error_pct [dict get $function error_pct] \
        fs_mv [dict get $function fs_mv] \
        residual_mv [expr {$residual * 1e3}] \
        zeros $zeros \
        phi3_spread_ns [dict get $pulses spread_ns] \
        phi3_min_ns [dict get $pulses min_ns] \
        phi3_max_ns [dict get $pulses max_ns]]
}

proc whole::main {} {
    variable deck
    variable extremes
    simulate::require SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR
    set folder $::env(SIGNOFF_DIR)

    # Run the macro through its warm-up, zero bins, event and its pass
    set text [simulate::bench_deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set log [simulate::run $folder whole $text]
    set printed [simulate::figures $log]
    foreach name $extremes {
        if {![dict exists $printed $name]} {
            error "the transient printed no $name"
        }
    }

    # Judge the outputs from the first valid bin on
    set figures [transient $folder]

    # Estimate the rms noise at OUT at this corner
    set noiseFolder [file join $folder noise]
    file mkdir $noiseFolder
    set noise [noise::estimate $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $noiseFolder]
    set noiseVolts [expr {[dict get $noise noise_mv] * 1e-3}]
    set range [measure::dynamic_range [expr {[dict get $figures fs_mv] * 1e-3}] [dict get $figures zeros] $noiseVolts]

    measure::report [list \
        error_pct [dict get $figures error_pct] \
        fs_mv [dict get $figures fs_mv] \
        dr_db [dict get $range dr_db] \
        residual_mv [dict get $range residual_mv] \
        noise_est_mv [dict get $range noise_mv] \
        phi3_spread_ns [dict get $figures phi3_spread_ns] \
        phi3_min_ns [dict get $figures phi3_min_ns] \
        phi3_max_ns [dict get $figures phi3_max_ns]]
    foreach name $extremes {
        measure::report [list $name [dict get $printed $name]]
    }
    measure::report [measure::headroom [dict create bucket_min [dict get $printed bucket_min_v] \
        bucket_max [dict get $printed bucket_max_v] supply [dict get $printed supply_v]]]
}

# Print the transient's figures from a run folder, for the convergence record
proc whole::report_transient {folder} {
    set figures [transient $folder]
    measure::report [list \
        error_pct [dict get $figures error_pct] \
        fs_mv [dict get $figures fs_mv] \
        residual_mv [dict get $figures residual_mv] \
        phi3_spread_ns [dict get $figures phi3_spread_ns]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[lindex $argv 0] eq "transient"} {
        set command [list whole::report_transient [lindex $argv 1]]
    } else {
        set command whole::main
    }
    if {[catch $command message]} {
        puts stderr "whole: $message"
        exit 1
    }
}
