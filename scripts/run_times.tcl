#!/usr/bin/env tclsh
# Bench wall times from a sign-off run folder

if {[llength $argv] != 1} {
    puts stderr "usage: run_times.tcl SPEC_FOLDER"
    exit 1
}
set folder [lindex $argv 0]
set runs [lsort [glob -nocomplain -directory $folder */*/run.log */*/*/run.log]]
if {[llength $runs] == 0} {
    puts stderr "run_times: no runs under $folder"
    exit 1
}
puts "bench run times (wall seconds, deck written to log closed)"
foreach log $runs {
    set deck [file join [file dirname $log] run.sp]
    if {![file exists $deck]} {
        continue
    }
    set seconds [expr {[file mtime $log] - [file mtime $deck]}]
    set name [string range [file dirname $log] [string length $folder]+1 end]
    puts [format "  %-40s %6d" $name $seconds]
}
