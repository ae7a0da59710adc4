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

cleanupTests
