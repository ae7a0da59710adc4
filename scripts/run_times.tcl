#!/usr/bin/env tclsh
# Bench wall times from a sign-off run folder

if {[llength $argv] != 1} {
    puts stderr "usage: run_times.tcl SPEC_FOLDER"
    exit 1
}
set folder [lindex $argv 0]

# Pair each log with the file written when its run started
set runs {}
foreach {log start} {run.log run.sp command.log command.log.cmd} {
    foreach path [glob -nocomplain -directory $folder */*/$log] {
        set first [file join [file dirname $path] $start]
        if {[file exists $first]} {
            lappend runs [list $path $first]
        }
    }
}
if {[llength $runs] == 0} {
    puts stderr "run_times: no runs under $folder"
    exit 1
}
puts "bench run times (wall seconds from the start of the run to its log's last write)"
foreach run [lsort -index 0 -dictionary $runs] {
    lassign $run log first
    set seconds [expr {[file mtime $log] - [file mtime $first]}]
    set name [string range [file dirname $log] [string length $folder]+1 end]
    puts [format "  %-40s %6d" $name $seconds]
}
