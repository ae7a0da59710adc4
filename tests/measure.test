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

# Bucket headroom
test headroom-high "a bucket near VDD sets the headroom" -body {
    set figures [measure::headroom [dict create bucket_min 0.35 bucket_max 3.21 supply 3.3]]
    list [near [dict get $figures bucket_headroom_v] 0.09 1e-9] [near [dict get $figures headroom_low_v] 0.35 1e-9]
} -result {1 1}

test headroom-low "a bucket near VSS sets the headroom" -body {
    near [dict get [measure::headroom [dict create bucket_min 0.09 bucket_max 2.9 supply 3.3]] bucket_headroom_v] 0.09 1e-9
} -result 1

test headroom-swapped "a minimum above the maximum fails" -body {
    measure::headroom [dict create bucket_min 3.0 bucket_max 0.3 supply 3.3]
} -returnCodes error -match glob -result {*above its maximum*}

test headroom-missing "a missing supply fails" -body {
    measure::headroom [dict create bucket_min 0.3 bucket_max 3.0]
} -returnCodes error -result {missing 'supply'}

# Power at the production bin rate
test power-known "test-bin energy, held power and the logic estimate average to the 1 kHz figure" -body {
    set figures [measure::power [dict create bin_energy_j 1.5e-9 hold_power_w 250e-6 \
        logic_testbin_w 5e-6 logic_hold_w 4e-6]]
    list [near [dict get $figures avg_uw] 254.504 1e-6] [near [dict get $figures testbin_uw] 380.0 1e-6] \
        [near [dict get $figures hold_uw] 254.0 1e-6] [near [dict get $figures logic_est_uw] 4.004 1e-6]
} -result {1 1 1 1}

test power-logic-missing "a missing logic estimate fails, never counts as zero" -body {
    measure::power [dict create bin_energy_j 1.5e-9 hold_power_w 250e-6 logic_testbin_w 5e-6]
} -returnCodes error -result {missing 'logic_hold_w'}

test power-logic-zero "a zero logic estimate fails" -body {
    measure::power [dict create bin_energy_j 1.5e-9 hold_power_w 250e-6 logic_testbin_w 0 logic_hold_w 4e-6]
} -returnCodes error -match glob -result {*logic estimate*}

test power-missing "a missing hold power fails" -body {
    measure::power [dict create bin_energy_j 1.5e-9 logic_testbin_w 5e-6 logic_hold_w 4e-6]
} -returnCodes error -result {missing 'hold_power_w'}

test power-sign "a negative energy fails" -body {
    measure::power [dict create bin_energy_j -1.5e-9 hold_power_w 250e-6 logic_testbin_w 5e-6 logic_hold_w 4e-6]
} -returnCodes error -match glob -result {*positive*}

# Dynamic range
test residual-known "the largest residual plus the noise sets the range" -body {
    set figures [measure::dynamic_range 0.125 {1e-3 -1.5e-3 0.5e-3} 0.5e-3]
    list [near [dict get $figures dr_db] [expr {20 * log10(62.5)}] 1e-9] [near [dict get $figures noise_mv] 0.5 1e-12]
} -result {1 1}

test residual-order "the largest residual is found in any position" -body {
    set figures [measure::dynamic_range 0.125 {-2e-3 0.5e-3 1e-3} 0.0]
    near [dict get $figures residual_mv] 2.0 1e-9
} -result 1

test residual-noise "the noise is added once, not in power" -body {
    near [dict get [measure::dynamic_range 1.0 {3e-3} 4e-3] dr_db] [expr {-20 * log10(7e-3)}] 1e-9
} -result 1

test residual-sign "a negative full-scale output fails" -body {
    measure::dynamic_range -0.125 {1e-3} 0.0
} -returnCodes error -match glob -result {*not positive*}

test residual-missing "no zero-input bins fails" -body {
    measure::dynamic_range 0.125 {} 1e-3
} -returnCodes error -result {no zero-input bins}

test residual-noise-sign "a negative noise fails" -body {
    measure::dynamic_range 0.125 {1e-3} -1e-3
} -returnCodes error -result {noise is negative}

# Pulse width spread
test pulse-known "250 and 249.9 ns pulses spread by 0.1 ns" -body {
    set figures [measure::pulse_spread {{1 250e-9} {2 249.9e-9} {3 250e-9}}]
    list [near [dict get $figures spread_ns] 0.1 1e-6] [near [dict get $figures max_ns] 250.0 1e-6]
} -result {1 1}

test pulse-order "the narrowest pulse is found in either order" -body {
    set first [measure::pulse_spread {{1 200e-9} {2 250e-9}}]
    set second [measure::pulse_spread {{1 250e-9} {2 200e-9}}]
    list [near [dict get $first spread_ns] 50.0 1e-6] [near [dict get $second spread_ns] 50.0 1e-6] \
        [near [dict get $second min_ns] 200.0 1e-6]
} -result {1 1 1}

test pulse-swapped "a fall before its rise fails" -body {
    measure::pulse_spread {{1 -250e-9} {2 250e-9}}
} -returnCodes error -result {pulse 1 has no width}

test pulse-missing "a pulse whose edge was not found fails" -body {
    measure::pulse_spread {{1 250e-9} {2 -1}}
} -returnCodes error -result {pulse 2 has no width}

# Gain of the smallest step
test low-gain-known "a 10 nA step that reads 0.6 of the 1 uA gain is 60 %" -body {
    set figures [measure::low_gain {{1e-6 0.125} {2e-8 0.00075} {1e-8 0.0} {1.1e-7 0.0125}} 1e-8]
    list [near [dict get $figures gain_low_pct] [expr {60.0 * 0.99}] 1e-9] [near [dict get $figures low_step_na] 10.0 1e-9]
} -result {1 1}

test low-gain-order "the levels are found in any order" -body {
    set figures [measure::low_gain {{2e-8 0.0025} {1.01e-6 0.125} {1e-8 0.0}} 1e-8]
    near [dict get $figures gain_low_pct] 200.0 1e-9
} -result 1

test low-gain-floor "a level at the floor is no step" -body {
    measure::low_gain {{1e-8 0.0} {1e-6 0.125}} 1e-8
} -returnCodes error -result {need at least two levels above the floor}

test low-gain-sign "an output that falls at the top level fails" -body {
    measure::low_gain {{2e-8 0.00125} {1e-6 -0.125}} 1e-8
} -returnCodes error -result {the highest level gives no positive output}

# Staircase passes
proc staircase_case {} {
    set events [dict create]
    foreach first {2 26} {
        foreach {offset level} {0 1e-8 2 2e-8 4 1.1e-7 6 1e-6} {
            dict set events [expr {$first + $offset}] [list $level]
        }
    }
    dict create floor 1e-8 load_from 10 events $events
}

# Output rows for one pass: the third level's step bowed up by bow volts, the smallest step scaled by low
proc staircase_rows {first gain bow {low 1.0}} {
    set rows {}
    foreach {offset level} {0 1e-8 2 2e-8 4 1.1e-7 6 1e-6} {
        set step [expr {$gain * ($level - 1e-8)}]
        if {$offset == 2} {
            set step [expr {$step * $low}]
        } elseif {$offset == 4} {
            set step [expr {$step + $bow}]
        }
        lappend rows [list [expr {$first + $offset}] $step] [list [expr {$first + $offset + 1}] [expr {-$step}]]
    }
    return $rows
}

test staircase-known "a straight unloaded pass reads zero, and a 1 mV bow on a 125 mV loaded pass reads 0.57 %" -body {
    set rows [concat [staircase_rows 2 125e3 0.0] [staircase_rows 26 125e3 1e-3]]
    set figures [measure::staircase [staircase_case] $rows]
    list [near [dict get $figures nonlin_unloaded_pct] 0.0 1e-9] \
        [near [dict get $figures nonlin_loaded_pct] 0.5655 1e-3] \
        [near [dict get $figures nonlin_pct] [dict get $figures nonlin_loaded_pct] 1e-12] \
        [near [dict get $figures fs_unloaded_mv] 125.0 1e-6] [near [dict get $figures low_step_na] 10.0 1e-9]
} -result {1 1 1 1 1}

test staircase-order "the worse pass sets nonlin_pct, and the gain_low_pct farther from 100 %, in either order" -body {
    set first [measure::staircase [staircase_case] [concat [staircase_rows 2 125e3 2e-3 0.6] [staircase_rows 26 125e3 1e-3 0.8]]]
    set second [measure::staircase [staircase_case] [concat [staircase_rows 2 125e3 1e-3 0.8] [staircase_rows 26 125e3 2e-3 0.6]]]
    list [near [dict get $first nonlin_pct] [dict get $first nonlin_unloaded_pct] 1e-12] \
        [expr {[dict get $first nonlin_pct] > [dict get $first nonlin_loaded_pct]}] \
        [near [dict get $second nonlin_pct] [dict get $second nonlin_loaded_pct] 1e-12] \
        [expr {[dict get $second nonlin_pct] > [dict get $second nonlin_unloaded_pct]}] \
        [near [dict get $first gain_low_pct] 60.0 1e-9] [near [dict get $first gain_low_loaded_pct] 80.0 1e-9] \
        [near [dict get $second gain_low_pct] 60.0 1e-9] [near [dict get $second gain_low_unloaded_pct] 80.0 1e-9]
} -result {1 1 1 1 1 1 1 1}

test staircase-gain-high "a smallest step reading high beats one reading less far low, in either order" -body {
    set first [measure::staircase [staircase_case] [concat [staircase_rows 2 125e3 0.0 1.1] [staircase_rows 26 125e3 0.0 0.96]]]
    set second [measure::staircase [staircase_case] [concat [staircase_rows 2 125e3 0.0 0.96] [staircase_rows 26 125e3 0.0 1.1]]]
    list [near [dict get $first gain_low_pct] 110.0 1e-9] [near [dict get $second gain_low_pct] 110.0 1e-9]
} -result {1 1}

test staircase-sign "a pass whose output falls with its input fails" -body {
    measure::staircase [staircase_case] [concat [staircase_rows 2 125e3 0.0] [staircase_rows 26 -125e3 0.0]]
} -returnCodes error -result {output falls with input}

test staircase-missing-bin "a bin missing from the loaded pass fails" -body {
    set rows [lrange [concat [staircase_rows 2 125e3 0.0] [staircase_rows 26 125e3 0.0]] 0 end-1]
    measure::staircase [staircase_case] $rows
} -returnCodes error -result {no output for bin 33}

test staircase-filling "a level while the load fills the line fails" -body {
    set case [staircase_case]
    dict set case events 12 {5e-7}
    measure::staircase $case [concat [staircase_rows 2 125e3 0.0] [staircase_rows 26 125e3 0.0]]
} -returnCodes error -result {bin 12 falls while the load fills the line}

test staircase-no-load "a case without a load fails" -body {
    measure::staircase [dict remove [staircase_case] load_from] {}
} -returnCodes error -result {case lacks 'load_from'}

test staircase-one-pass "a case whose levels all precede the load fails" -body {
    set case [dict replace [staircase_case] load_from 40]
    measure::staircase $case [concat [staircase_rows 2 125e3 0.0] [staircase_rows 26 125e3 0.0]]
} -returnCodes error -result {the case has no loaded pass}

test staircase-garbled "a garbled staircase row fails" -body {
    measure::read_rows [makeFile "# bin out_minus_ref\n18 0.001\n19 -0.001 0.2" bad_staircase.dat] 2
} -returnCodes error -match glob -result {*expected 2 numbers*}

test staircase-file "the committed case splits into two passes of eight levels" -body {
    set case [measure::read_case [file join [file dirname [info script]] cases staircase.case]]
    set passes [measure::staircase_passes $case]
    list [dict size [dict get $passes unloaded]] [dict size [dict get $passes loaded]]
} -result {8 8}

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

test valid-known "VALID low before the first judged bin and high after" -body {
    measure::check_valid [dict create valid_from 3] {{2 0.0 0.0} {3 0.1 1.2} {4 0.0 1.2}}
} -result {}

test valid-early "VALID high one bin early fails" -body {
    measure::check_valid [dict create valid_from 3] {{2 0.0 1.2} {3 0.1 1.2}}
} -returnCodes error -result {VALID high at the end of bin 2}

test valid-late "VALID low in a judged bin fails" -body {
    measure::check_valid [dict create valid_from 3] {{2 0.0 0.0} {3 0.1 1.2} {4 0.0 0.0}}
} -returnCodes error -result {VALID low at the end of bin 4}

test zero-known "the zero bins' outputs are picked by bin" -body {
    set case [dict replace $smallCase zero_bins {4}]
    measure::zero_outputs $case {{2 0.1} {3 -0.1} {4 0.002}}
} -result 0.002

test zero-not-zero "a bin with signal is no zero bin" -body {
    set case [dict replace $smallCase zero_bins {3}]
    measure::zero_outputs $case {{2 0.1} {3 -0.1} {4 0.002}}
} -returnCodes error -result {bin 3 is not a zero bin of the case}

test zero-missing "a case without zero bins fails" -body {
    measure::zero_outputs $smallCase {{2 0.1} {3 -0.1} {4 0.002}}
} -returnCodes error -result {case lacks 'zero_bins'}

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

# Start-up after a long reset
test startup-known "an early bin 0.5 mV off the steady mean reads 0.5 mV" -body {
    set figures [measure::startup {{17 0.01 0} {18 0.7e-3} {19 0.1e-3} {20 0.2e-3} {25 0.1e-3} {26 0.3e-3} {27 0.2e-3}} \
        {18 19 20} {25 26 27}]
    list [near [dict get $figures startup_mv] 0.5 1e-9] [near [dict get $figures first_valid_mv] 0.7 1e-9] \
        [near [dict get $figures steady_mv] 0.2 1e-9]
} -result {1 1 1}

test startup-sign "a departure below the steady level counts as much as one above it" -body {
    set figures [measure::startup {{18 -0.4e-3} {19 0.3e-3} {25 0.1e-3} {26 0.1e-3}} {18 19} {25 26}]
    near [dict get $figures startup_mv] 0.5 1e-9
} -result 1

test startup-order "the worst early bin is found in either order" -body {
    set first [measure::startup {{18 1e-3} {19 0.2e-3} {25 0.0} {26 0.0}} {18 19} {25 26}]
    set second [measure::startup {{18 0.2e-3} {19 1e-3} {25 0.0} {26 0.0}} {18 19} {25 26}]
    list [near [dict get $first startup_mv] 1.0 1e-9] [near [dict get $second startup_mv] 1.0 1e-9]
} -result {1 1}

test startup-missing "a missing steady bin fails" -body {
    measure::startup {{18 1e-3} {19 0.2e-3} {25 0.0}} {18 19} {25 26}
} -returnCodes error -result {no output for bin 26}

# REF settling after a large output
proc settling_values {args} {
    set values [dict create out_large_1 1.0001 out_zero_1 0.0001 out_large_2 0.0004 out_zero_2 0.0001 \
        out_large_3 0.0002 out_zero_3 0.0001 ref_step -2e-5 ref_peak 2.5e-3]
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

test settling-known "the held bin's 0.3 mV error against the zero copy is the figure" -body {
    set figures [measure::ref_settling [settling_values]]
    list [near [dict get $figures error_mv] 0.3 1e-9] [near [dict get $figures next_error_mv] 0.1 1e-9] \
        [near [dict get $figures ref_step_mv] 0.02 1e-9] [near [dict get $figures large_out_v] 1.0 1e-9]
} -result {1 1 1 1}

test settling-order "the worse of the held and next bins is picked in either order" -body {
    set first [measure::ref_settling [settling_values out_large_3 -0.0007]]
    set second [measure::ref_settling [settling_values out_large_2 -0.0007 out_large_3 0.0004]]
    list [near [dict get $first error_mv] 0.8 1e-9] [near [dict get $second error_mv] 0.8 1e-9] \
        [near [dict get $second held_error_mv] -0.8 1e-9]
} -result {1 1 1}

test settling-sign "a large bin of -1 V fails" -body {
    measure::ref_settling [settling_values out_large_1 -0.9999]
} -returnCodes error -match glob -result {*not about +1 V}

test settling-missing "a missing REF sample fails" -body {
    measure::ref_settling [dict remove [settling_values] ref_step]
} -returnCodes error -result {missing 'ref_step'}

test settling-file "a data file with a value that is not a number fails" -body {
    measure::read_pairs [makeFile "out_large_1 0.9996\nref_step nan" settling.dat]
} -returnCodes error -match glob -result {*not a number*}

test main-unknown "an unknown measurement fails" -body {
    measure::main {nokind /tmp}
} -returnCodes error -match glob -result {unknown measurement*}

cleanupTests
