# Measurement tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Charge-transfer efficiency
test cte-known "three stages at 99 % give 99 %" -body {
    set values [dict create small_base 1.0 small_near 0.9 small_far [expr {1.0 - 0.1 * 0.99 ** 3}] \
        large_base 1.0 large_near 0.5 large_far [expr {1.0 - 0.5 * 0.995 ** 3}] stages 3]
    set figures [measure::cte $values]
    list [near [dict get $figures cte_pct] 99.0 1e-9] [near [dict get $figures cte_large_pct] 99.5 1e-9]
} -result {1 1}

test cte-order "the lower case is picked in either order" -body {
    set values [dict create small_base 1.0 small_near 0.9 small_far [expr {1.0 - 0.1 * 0.995 ** 3}] \
        large_base 1.0 large_near 0.5 large_far [expr {1.0 - 0.5 * 0.99 ** 3}] stages 3]
    near [dict get [measure::cte $values] cte_pct] 99.0 1e-9
} -result 1

test cte-stages "a stage count of one is not three" -body {
    set values [dict create small_base 0 small_near 1 small_far 0.97 large_base 0 large_near 1 large_far 0.97 stages 1]
    near [dict get [measure::cte $values] cte_pct] 97.0 1e-9
} -result 1

test cte-missing "a missing level fails" -body {
    measure::cte [dict create small_base 1 small_near 0.9 small_far 0.9 large_base 1 large_near 0.5 stages 3]
} -returnCodes error -result {missing 'large_far'}

test cte-sign "an increment that flips sign fails" -body {
    measure::cte [dict create small_base 1 small_near 0.9 small_far 1.1 large_base 1 large_near 0.5 large_far 0.5 stages 3]
} -returnCodes error -match glob -result {*changed sign*}

test pairs-garbled "a garbled data file fails" -body {
    measure::read_pairs [makeFile "small_base 1.0\nsmall_far oops" bad.dat]
} -returnCodes error -match glob -result {*not a number*}

test pairs-missing-file "a missing data file fails" -body {
    measure::read_pairs [file join [tcltest::temporaryDirectory] absent.dat]
} -returnCodes error -match glob -result {cannot read*}

# Power at the production bin rate
test power-known "test-bin energy and held power average to the 1 kHz figure" -body {
    set figures [measure::power [dict create bin_energy_j 1.5e-9 hold_power_w 250e-6]]
    list [near [dict get $figures avg_uw] 250.5 1e-6] [near [dict get $figures testbin_uw] 375.0 1e-6]
} -result {1 1}

test power-logic "a logic allowance adds to the active and held parts" -body {
    set figures [measure::power [dict create bin_energy_j 1.5e-9 hold_power_w 250e-6 logic_power_w 20e-6]]
    list [near [dict get $figures avg_uw] 270.5 1e-6] [near [dict get $figures testbin_uw] 395.0 1e-6]
} -result {1 1}

test power-missing "a missing hold power fails" -body {
    measure::power [dict create bin_energy_j 1.5e-9]
} -returnCodes error -result {missing 'hold_power_w'}

test power-sign "a negative energy fails" -body {
    measure::power [dict create bin_energy_j -1.5e-9 hold_power_w 250e-6]
} -returnCodes error -match glob -result {*positive*}

# Dynamic range
test residual-known "the largest residual sets the range" -body {
    set figures [measure::dynamic_range [dict create zero1 1e-3 zero2 -2e-3 zero3 0.5e-3 full 0.125]]
    near [dict get $figures dr_db] [expr {20 * log10(62.5)}] 1e-9
} -result 1

test residual-order "the largest residual is found in any position" -body {
    set figures [measure::dynamic_range [dict create zero1 -2e-3 zero2 0.5e-3 zero3 1e-3 full 0.125]]
    near [dict get $figures residual_mv] 2.0 1e-9
} -result 1

test residual-sign "a negative full-scale output fails" -body {
    measure::dynamic_range [dict create zero1 1e-3 full -0.125]
} -returnCodes error -match glob -result {*not positive*}

test residual-missing "no zero-input bins fails" -body {
    measure::dynamic_range [dict create full 0.125]
} -returnCodes error -result {no zero-input bins}

# Nonlinearity
test nonlin-known "a centred bow of 2.5 mV on 125 mV is 2 %" -body {
    set rows [list {0 1.25e-3} [list 0.5e-6 [expr {0.0625 - 2.5e-3}]] [list 1e-6 [expr {0.125 + 1.25e-3}]]]
    set figures [measure::nonlinearity $rows]
    list [near [dict get $figures nonlin_pct] 2.0 1e-9] [near [dict get $figures fs_mv] 125.0 1e-9]
} -result {1 1}

test nonlin-order "the bow is found with either sign" -body {
    set rows [list [list 0 -1.25e-3] [list 0.5e-6 [expr {0.0625 + 2.5e-3}]] [list 1e-6 [expr {0.125 - 1.25e-3}]]]
    near [dict get [measure::nonlinearity $rows] nonlin_pct] 2.0 1e-9
} -result 1

test nonlin-straight "a straight line has no nonlinearity" -body {
    set rows {{1e-8 1.25e-3} {1e-7 12.5e-3} {1e-6 0.125}}
    near [dict get [measure::nonlinearity $rows] nonlin_pct] 0.0 1e-9
} -result 1

test nonlin-sign "an output that falls with input fails" -body {
    measure::nonlinearity {{1e-8 0.1} {1e-7 0.05} {1e-6 0.0}}
} -returnCodes error -result {output falls with input}

test staircase-pairs "each level pairs with half its rise and fall" -body {
    set case [dict create events {3 {1e-7 1e-7} 5 {1e-6 1e-6}}]
    set points [measure::staircase_points $case {{3 0.02} {4 -0.01} {5 0.2} {6 -0.1}}]
    lassign $points low high
    list [lindex $low 0] [near [lindex $low 1] 0.015 1e-12] [lindex $high 0] [near [lindex $high 1] 0.15 1e-12]
} -result {1e-7 1 1e-6 1}

test staircase-missing "a level without its fall fails" -body {
    measure::staircase_points [dict create events {3 {1e-7 1e-7}}] {{3 0.02}}
} -returnCodes error -result {no output for bin 4}

test rows-garbled "a short row fails" -body {
    measure::read_rows [makeFile "1e-8 0.1\n1e-7" short.dat] 2
} -returnCodes error -match glob -result {*expected 2 numbers*}

# Function error after one gain fit
set smallCase [dict create template {10 01} bins 5 inputs {{0 8e-6 0 0 0} {0 0 0 0 0}}]

test whole-known "a 5 mV slip on a 100 mV full scale is 5 %" -body {
    set figures [measure::function_error $smallCase {{2 0.1} {3 -0.1} {4 0.005}}]
    list [near [dict get $figures error_pct] 5.0 1e-9] [near [dict get $figures fs_mv] 100.0 1e-9]
} -result {1 1}

test whole-second-row "the second channel's column is one bin later" -body {
    set case [dict create template {10 01} bins 5 inputs {{0 0 0 0 0} {0 0 8e-6 0 0}}]
    near [dict get [measure::function_error $case {{2 0.1} {3 -0.1} {4 0.0}}] error_pct] 0.0 1e-9
} -result 1

test whole-sign "a swapped output sign fails" -body {
    measure::function_error $smallCase {{2 -0.1} {3 0.1} {4 0.0}}
} -returnCodes error -result {fitted gain is not positive}

test whole-edge "an output one bin late fails" -body {
    measure::function_error $smallCase {{2 0.0} {3 0.1} {4 -0.1}}
} -returnCodes error -result {fitted gain is not positive}

test whole-bin "an output outside the pass fails" -body {
    measure::function_error $smallCase {{2 0.1} {9 0.0}}
} -returnCodes error -result {bin 9 has no ideal output}

test whole-missing-bin "a bin missing from the pass fails" -body {
    set case [dict replace $smallCase valid_from 2]
    measure::function_error $case {{2 0.1} {4 0.0}}
} -returnCodes error -result {no output for bin 3}

test case-expand "floor and events become one schedule a channel" -body {
    set case [measure::expand_case [dict create template {10 01} bins 4 floor 1e-8 events {2 {5e-7 6e-7}}]]
    dict get $case inputs
} -result {{1e-8 1e-8 5e-7 1e-8} {1e-8 1e-8 6e-7 1e-8}}

test case-garbled "an event with the wrong channel count fails" -body {
    measure::expand_case [dict create template {10 01} bins 4 floor 1e-8 events {2 {5e-7}}]
} -returnCodes error -match glob -result {*1 levels for 2 channels*}

test spread-known "mean and sample sigma of 1, 2, 3" -body {
    set figures [measure::spread {3 1 2}]
    list [dict get $figures count] [near [dict get $figures mean] 2.0 1e-12] [near [dict get $figures sigma] 1.0 1e-12] \
        [dict get $figures min] [dict get $figures max]
} -result {3 1 1 1 3}

test spread-short "one value has no spread" -body {
    measure::spread {1.5}
} -returnCodes error -result {need at least two values}

test samples-collect "failed samples are listed apart" -body {
    set folder [makeDirectory samples]
    foreach {name text} {s1 "zero_out_mv = 0.25\n" s2 "Error: timestep too small\n" s3 "zero_out_mv = -0.5\n"} {
        file mkdir [file join $folder $name]
        set handle [open [file join $folder $name run.log] w]
        puts -nonewline $handle $text
        close $handle
    }
    measure::sample_figures $folder zero_out_mv
} -cleanup {
    removeDirectory samples
} -result {{s1 0.25 s3 -0.5} s2}

test main-unknown "an unknown measurement fails" -body {
    measure::main {nokind /tmp}
} -returnCodes error -match glob -result {unknown measurement*}

cleanupTests
