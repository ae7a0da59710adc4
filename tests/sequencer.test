# Sequencer timing test in Icarus

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work

# Build and run the self-checking testbench once
set image [file join $work sequencer_tb.vvp]
set built [catch {exec iverilog -g2012 -o $image [file join $root rtl sequencer.sv] [file join $root tests rtl sequencer_tb.sv]} buildLog]
if {!$built} {
    set ran [catch {exec vvp -n $image} runLog]
} else {
    set ran 1
    set runLog $buildLog
}
puts "sequencer: [string trim [join [lsearch -all -inline [split $runLog \n] {*=*}] {, }]]"

proc figure {log name} {
    foreach line [split $log \n] {
        if {[regexp "^$name = (\\d+)\$" $line -> value]} {
            return $value
        }
    }
    return missing
}

test sequencer-build "the sequencer and its testbench compile" -body {
    set built
} -result 0

test sequencer-timing "every output follows the bin timing table" -body {
    figure $runLog failures
} -result 0

test sequencer-known "no output is unknown after reset" -body {
    figure $runLog unknowns
} -result 0

cleanupTests
