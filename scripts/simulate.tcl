#!/usr/bin/env tclsh
# ngspice runs of command benches

source [file join [file dirname [info script]] measure.tcl]

namespace eval simulate {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Lines that make a run's results worthless
    variable failures {^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|Timestep too small|simulation\(s\) aborted|interrupted due to error|time reversal}
}

proc simulate::require {args} {
    foreach name $args {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
}

# Deck of a bench file behind the corner's header and the cell netlist
proc simulate::bench_deck {path header netlist} {
    variable root
    set lines [split [measure::slurp [file join $root $path]] \n]
    set title [lindex $lines 0]
    if {$title eq "" || [string index $title 0] eq "."} {
        error "$path has no title line"
    }
    return [join [list $title [measure::slurp $header] ".include $netlist" {*}[lrange $lines 1 end]] \n]
}

# Run one deck in a folder and return its log
proc simulate::run {folder name text} {
    variable root
    variable failures
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    puts "simulate: running $name in $folder"
    set status [catch {exec env ROOT=$root sh -c "cd '$folder' && ngspice -b '$deck'" 2>@1} log]
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    if {$status} {
        error "$name: ngspice failed, see [file join $folder $name.log]"
    }
    foreach line [split $log \n] {
        if {[regexp $failures $line]} {
            error "$name: '[string trim $line]', see [file join $folder $name.log]"
        }
    }
    return $log
}

# Figures printed as "name = number" in a log
proc simulate::figures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc simulate::figure {log name} {
    set found [figures $log]
    if {![dict exists $found $name]} {
        error "no '$name' in the simulation log"
    }
    return [dict get $found $name]
}
