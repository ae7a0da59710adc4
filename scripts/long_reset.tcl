#!/usr/bin/env tclsh
# Line path after a long reset

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts measure.tcl]
source [file join $scripts simulate.tcl]

namespace eval long_reset {
    variable holdDeck benches/long_reset_hold.sp
    variable releaseDeck benches/long_reset.sp
    # Nodes that the release deck drives from its own sources, or lacks
    variable skipped {vdd vddd vgg_source vbias ramp_steps}
    variable buckets {
        a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
        xline.b2 xline.b3 xline.b4 xline.b5 xline.b6 xline.b7 xline.b8 xline.b9
        xline.b10 xline.b11 xline.b12 xline.b13 xline.b14 xline.b15 xline.b16 ob
    }
}

# Node voltages at the last point of an ASCII raw file
proc long_reset::raw_last {path} {
    set text [measure::slurp $path]
    set valuesAt [string first "\nValues:\n" $text]
    if {$valuesAt < 0
        || ![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
        || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]
        || $count < 1 || $points < 1} {
        error "$path is not an ASCII raw file"
    }

    # Name the variables in their order
    set header [split [string range $text 0 $valuesAt] \n]
    set first [lsearch -exact $header Variables:]
    set names {}
    foreach line [lrange $header [expr {$first + 1}] [expr {$first + $count}]] {
        if {[llength $line] != 3} {
            error "$path: garbled variable line '$line'"
        }
        lassign $line number name kind
        if {$number != [llength $names] / 2} {
            error "$path: variable $number is out of order"
        }
        lappend names $name $kind
    }
    if {[llength $names] != 2 * $count} {
        error "$path lists [expr {[llength $names] / 2}] of $count variables"
    }

    # Take the last point's lines from the end of the file
    set start [expr {max($valuesAt + 9, [string length $text] - 80 * ($count + 1))}]
    set lines {}
    foreach line [split [string range $text $start end] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    set lines [lrange $lines end-[expr {$count - 1}] end]
    if {[llength $lines] != $count || [llength [lindex $lines 0]] != 2 || [lindex $lines 0 0] != $points - 1} {
        error "$path: the last point is incomplete"
    }
    lset lines 0 [lindex $lines 0 1]
    set values [dict create]
    foreach {name kind} $names field $lines {
        if {[llength $field] != 1 || ![string is double -strict $field]} {
            error "$path: value '$field' of $name is not a number"
        }
        if {$kind eq "voltage"} {
            regexp {^[vV]\((.*)\)$} $name -> name
            dict set values $name $field
        }
    }
    return $values
}

# .ic lines for every node of the hold deck but the skipped ones
proc long_reset::initial_conditions {values skipped} {
    set lines {}
    dict for {name value} $values {
        if {[string first # $name] >= 0 || $name in $skipped} {
            continue
        }
        lappend lines ".ic v($name)=$value"
    }
    if {[llength $lines] == 0} {
        error "the hold deck left no node voltages"
    }
    return [join $lines \n]
}

# Lowest and highest bucket at the release
proc long_reset::bucket_range {values buckets} {
    set levels {}
    foreach node $buckets {
        if {![dict exists $values $node]} {
            error "the hold deck left no voltage for $node"
        }
        lappend levels [dict get $values $node]
    }
    return [list hold_bucket_min_v [tcl::mathfunc::min {*}$levels] hold_bucket_max_v [tcl::mathfunc::max {*}$levels]]
}

proc long_reset::main {} {
    variable holdDeck
    variable releaseDeck
    variable skipped
    variable buckets
    simulate::require SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST
    set folder $::env(SIGNOFF_DIR)

    # Hold the line in reset without the clock
    set text [simulate::bench_deck $holdDeck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    simulate::run $folder long_reset_hold $text
    set held [raw_last [file join $folder hold.raw]]
    set handle [open [file join $folder hold.ic] w]
    puts $handle [initial_conditions $held $skipped]
    close $handle

    # Release it and run the clear, the warm-up and the valid bins
    set text [simulate::bench_deck $releaseDeck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set log [simulate::run $folder long_reset $text]
    set printed [simulate::figures $log]
    foreach name {bucket_min_v bucket_max_v} {
        if {![dict exists $printed $name]} {
            error "the release deck printed no $name"
        }
    }

    # Judge the first valid bins against the later ones
    set rows [measure::read_rows [file join $folder long_reset.dat] 3]
    measure::check_valid [dict create valid_from 18] $rows
    measure::report [measure::startup $rows {18 19 20} {25 26 27}]
    measure::report [bucket_range $held $buckets]
    measure::report [list bucket_min_v [dict get $printed bucket_min_v] bucket_max_v [dict get $printed bucket_max_v]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch long_reset::main message]} {
        puts stderr "long_reset: $message"
        exit 1
    }
}
