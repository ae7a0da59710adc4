# Project tests

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv
set failed [tcltest::runAllTests]
if {$failed} {
    exit 1
}
