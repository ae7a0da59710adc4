# Stimulus generator tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts stimulus.tcl]

test load-known "the load steps on after tick 5 of the bin before its first bin" -body {
    stimulus::load [dict create load_from 34 load_level 1e-6]
} -result "* Loaded columns' channel input\niload vsig iload pwl(0 0 0.00015615 0 0.00015617 1e-6)\n"

test load-absent "a case without a load writes no load source" -body {
    stimulus::load [dict create bins 4]
} -result {}

test load-missing-level "a load without its level fails" -body {
    stimulus::load [dict create load_from 34]
} -returnCodes error -result {case gives load_from without load_level}

test load-garbled-level "a load level that is no positive current fails" -body {
    stimulus::load [dict create load_from 34 load_level -1e-6]
} -returnCodes error -result {load_level must be a positive current}


proc one_row_case {args} {
    set case [dict create template {1} bins 2 inputs {{0 0}}]
    foreach {name value} $args {
        dict set case $name $value
    }
    return $case
}

# Write edges
test write-edge-default "without write_edge the word line ramps in 20 ns" -body {
    regexp {vwl1 wld1 0 pwl\(0 0 2\.58e-06 0 2\.6e-06 } [stimulus::writes [one_row_case]]
} -result 1

test write-edge-set "write_edge sets the word-line and bit-line ramps" -body {
    set text [stimulus::writes [one_row_case write_edge 1e-9]]
    list [regexp {vwl1 wld1 0 pwl\(0 0 2\.599e-06 0 2\.6e-06 } $text] \
        [regexp {2\.999e-06 \{vdd\}} $text]
} -result {1 1}

test write-edge-inputs "write_edge leaves the channel inputs at 20 ns" -body {
    set case [dict create template {1} bins 8 inputs {{0 0 0 0 0 0 1e-6 0}} write_edge 1e-9]
    regexp {4\.415e-05 0 4\.417e-05 1e-6} [stimulus::inputs $case]
} -result 1

test write-edge-expand "expand_case keeps write_edge" -body {
    dict get [measure::expand_case [dict create template {1} bins 1 floor 0 events {} write_edge 1e-9]] write_edge
} -result 1e-9

cleanupTests
