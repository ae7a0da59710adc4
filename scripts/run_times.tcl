#!/usr/bin/env tclsh
# Bench run times from a sign-off run folder

# CPU seconds that ngspice reported in one run folder, or -1 without a report
proc cpu_seconds {folder} {
    set total 0.0
    set found 0
    foreach log [glob -nocomplain -directory $folder *.log */*.log] {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        foreach {line seconds} [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $text] {
            if {[string is double -strict $seconds]} {
                set total [expr {$total + $seconds}]
                incr found
            }
        }
    }
    expr {$found ? $total : -1}
}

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

puts "bench run times (wall seconds from the start of a run to its log's last write, and the"
puts "CPU seconds that ngspice reported for its analyses)"
set totalCpu 0.0
set totalWall 0
set missing 0
foreach run [lsort -index 0 -dictionary $runs] {
    lassign $run log first
    set wall [expr {[file mtime $log] - [file mtime $first]}]
    set cpu [cpu_seconds [file dirname $log]]
    set name [string range [file dirname $log] [string length $folder]+1 end]
    incr totalWall $wall
    if {$cpu < 0} {
        incr missing
        puts [format "  %-40s %7d %9s" $name $wall "no report"]
    } else {
        set totalCpu [expr {$totalCpu + $cpu}]
        puts [format "  %-40s %7d %9.0f" $name $wall $cpu]
    }
}
puts [format "  %-40s %7d %9.0f" total $totalWall $totalCpu]
if {$missing} {
    puts "  $missing runs printed no CPU time"
}
