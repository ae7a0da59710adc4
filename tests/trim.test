# Trim search tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts trim.tcl]

# Response of a part whose gain meets the target at code best, 1 % a code step
proc curve {best code} {
    expr {$trim::target * (1.0 + 0.01 * ($best - $code))}
}

# Record every code tried, and answer from a curve
proc tried {best code} {
    lappend ::codes $code
    curve $best $code
}

test search-known "a known curve gives its own code" -body {
    list [trim::search {curve 11}] [trim::search {curve 21}] [trim::search {curve 16}]
} -result {11 21 16}

test search-order "codes are tried from the top bit down" -body {
    set ::codes {}
    trim::search {tried 11}
    set ::codes
} -result {16 8 12 10 11}

test search-high "a response above the target keeps each bit" -body {
    set ::codes {}
    list [trim::search {tried 40}] $::codes
} -result {31 {16 24 28 30 31}}

test search-low "a response below the target clears each bit" -body {
    set ::codes {}
    list [trim::search {tried -10}] $::codes
} -result {0 {16 8 4 2 1}}

test search-half-step "the search ends on the nearer code" -body {
    list [trim::search {curve 12.4}] [trim::search {curve 12.6}]
} -result {12 13}

test search-garbled "a garbled response fails" -body {
    trim::search [list apply {code {return 0.11x}}]
} -returnCodes error -result {code 16 gave no response ('0.11x')}

test search-missing "a missing response fails" -body {
    trim::search [list apply {code {return {}}}]
} -returnCodes error -result {code 16 gave no response ('')}

test search-sign "a response of the wrong sign fails" -body {
    trim::search [list apply {code {expr {-$trim::target}}}]
} -returnCodes error -match glob -result {code 16 gave no response*}

# Gain error and the bins read
test gain-error "the target reads zero, twice the target 100 %, half of it -50 %" -body {
    list [trim::gain_error_pct 0.1125] [trim::gain_error_pct 0.225] [trim::gain_error_pct 0.05625]
} -result {0.0 100.0 -50.0}

test read-time "bin 3 is read 30 ns before its end at 38.63 us" -body {
    format %.4g [expr {[trim::read_time 3] * 1e6}]
} -result 38.6

test polarity "odd bins carry the 1 uA step, even bins the fall back to 0.1 uA" -body {
    list [trim::polarity 3] [trim::polarity 4] [trim::polarity 7]
} -result {1 -1 1}

# Figures echoed by ngspice
test figure-known "an echoed figure is read" -body {
    trim::read_figure "ngspice 12 -> echo trim_out = \$&trim_out\ntrim_out = 0.108739\n" trim_out
} -result 0.108739

test figure-missing "a missing figure fails" -body {
    trim::read_figure "ngspice 12 -> echo trim_out = \$&trim_out\n" trim_out
} -returnCodes error -result {no 'trim_out' in the simulation output}

test figure-garbled "a garbled figure fails" -body {
    trim::read_figure "trim_out = 0.10x\n" trim_out
} -returnCodes error -result {'trim_out' is not a number: '0.10x'}

test figure-nan "a nan figure fails" -body {
    trim::read_figure "trim_out = nan\n" trim_out
} -returnCodes error -result {'trim_out' is not a number: 'nan'}

cleanupTests
