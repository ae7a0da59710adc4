# Long-reset bench tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts long_reset.tcl]

# ASCII raw text of three variables over the given points
proc raw_text {points {count 3}} {
    set text "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: $count\n"
    append text "No. Points: [llength $points]\nVariables:\n\t0\ttime\ttime\n\t1\tv(a1)\tvoltage\n"
    append text "\t2\tvvdd#branch\tcurrent\nValues:\n"
    set index 0
    foreach point $points {
        lassign $point time node current
        append text " $index\t$time\n\t$node\n\t$current\n\n"
        incr index
    }
    return $text
}

test raw-last "the last point's node voltages are read, time and currents dropped" -body {
    set path [makeFile [raw_text {{0 0.5 -1e-6} {1e-3 0.0492 -2e-6}}] hold.raw]
    long_reset::raw_last $path
} -result {a1 0.0492}

test raw-one-point "a single point is the last point" -body {
    long_reset::raw_last [makeFile [raw_text {{0 0.5 -1e-6}}] one.raw]
} -result {a1 0.5}

test raw-short "a file cut inside its last point fails" -body {
    set text [raw_text {{0 0.5 -1e-6} {1e-3 0.0492 -2e-6}}]
    long_reset::raw_last [makeFile [string range $text 0 end-12] short.raw]
} -returnCodes error -match glob -result {*incomplete*}

test raw-garbled "a value that is not a number fails" -body {
    long_reset::raw_last [makeFile [raw_text {{0 0.5 -1e-6} {1e-3 oops -2e-6}}] garbled.raw]
} -returnCodes error -match glob -result {*not a number}

test raw-missing "a missing file fails" -body {
    long_reset::raw_last [file join [tcltest::temporaryDirectory] absent.raw]
} -returnCodes error -match glob -result {cannot read*}

test ic-lines "skipped and device-internal nodes get no initial condition" -body {
    long_reset::initial_conditions {a1 0.0492 vdd 3.3 n.x1.m1#si 0.1 xline.b2 0.05} {vdd}
} -result ".ic v(a1)=0.0492\n.ic v(xline.b2)=0.05"

test ic-empty "a hold with no node voltages fails" -body {
    long_reset::initial_conditions {vdd 3.3} {vdd}
} -returnCodes error -result {the hold deck left no node voltages}

test bucket-range "the lowest and highest buckets are found in any order" -body {
    long_reset::bucket_range {a1 0.06 a2 0.04 ob 0.05} {a1 a2 ob}
} -result {hold_bucket_min_v 0.04 hold_bucket_max_v 0.06}

test bucket-missing "a bucket the hold did not save fails" -body {
    long_reset::bucket_range {a1 0.06} {a1 a2}
} -returnCodes error -result {the hold deck left no voltage for a2}

cleanupTests
