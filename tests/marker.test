# Sequencer edge marker against the sequencer's own edges

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work

# Corners of the marker source, its repeated part unrolled up to a time in ns
proc marker_peaks {text until} {
    if {![regexp {vseq_edges seq_edges 0 pwl\(([^)]*)\)\s*r=(\d+)n} [string map {"\n+" " "} $text] -> body repeat]} {
        error "no edge marker in the text"
    }
    set points {}
    foreach {time value} $body {
        if {![regexp {^(\d+)n$} $time -> ns] || ![string is double -strict $value]} {
            error "unreadable marker point '$time $value'"
        }
        lappend points $ns $value
    }
    set end [lindex $points end-1]
    set period [expr {$end - $repeat}]
    if {$period <= 0} {
        error "the marker repeats from its end"
    }
    set peaks {}
    foreach {ns value} $points {
        if {$value > 0} {
            if {$ns < $repeat} {
                lappend peaks $ns
            } else {
                for {set shifted $ns} {$shifted <= $until} {incr shifted $period} {
                    lappend peaks $shifted
                }
            }
        }
    }
    return [lsort -integer -unique $peaks]
}

# Output edges of the sequencer, moved by the co-simulation's output delay
proc sequencer_edges {log delay} {
    set edges {}
    foreach line [split $log \n] {
        if {[regexp {^edge (\d+)$} $line -> ns]} {
            lappend edges [expr {$ns + $delay}]
        }
    }
    if {[llength $edges] == 0} {
        error "the testbench printed no edge"
    }
    return [lsort -integer -unique $edges]
}

set include [tcltest::viewFile [file join $root benches include sequencer.inc]]
regexp {delay=(\d+)n} $include -> delay

# Run the testbench once
set image [file join $work sequencer_edges_tb.vvp]
set built [catch {exec iverilog -g2012 -o $image [file join $root rtl sequencer.sv] \
    [file join $root tests rtl sequencer_edges_tb.sv]} runLog]
if {!$built} {
    set built [catch {exec vvp -n $image} runLog]
}
puts "marker: [llength [regexp -all -inline {edge \d+} $runLog]] sequencer output edges"

# Report the corners that mark no edge, which only cost time points
if {!$built} {
    set edges [sequencer_edges $runLog $delay]
    set idle 0
    foreach peak [marker_peaks $include [lindex $edges end]] {
        if {$peak ni $edges} {
            incr idle
        }
    }
    puts "marker: $idle corners mark no edge"
}

test marker-run "the edge testbench runs to its end" -body {
    list $built [string match *done* $runLog]
} -result {0 1}

test marker-every-edge "every output edge of the sequencer has a marker corner" -body {
    set edges [sequencer_edges $runLog $delay]
    set peaks [marker_peaks $include [lindex $edges end]]
    set missing {}
    foreach edge $edges {
        if {$edge ni $peaks} {
            lappend missing $edge
        }
    }
    set missing
} -result {}

test marker-known "a repeated marker unrolls by its period" -body {
    marker_peaks "vseq_edges seq_edges 0 pwl(0n 0 9n 0 10n 0.1 11n 0 100n 0 101n 0.1 102n 0 200n 0) r=100n" 350
} -result {10 101 201 301}

test marker-garbled "a marker with an unreadable point fails" -body {
    marker_peaks "vseq_edges seq_edges 0 pwl(0n 0 9x 0.1 100n 0) r=0n" 100
} -returnCodes error -match glob -result {unreadable marker point*}

test marker-missing "text without a marker fails" -body {
    marker_peaks "vclock clk 0 0" 100
} -returnCodes error -result {no edge marker in the text}

test marker-shift "edges move by the output delay" -body {
    sequencer_edges "edge 130\nedge 255\ndone" 12
} -result {142 267}

test marker-no-edges "a log without edges fails" -body {
    sequencer_edges "done" 12
} -returnCodes error -result {the testbench printed no edge}

cleanupTests
