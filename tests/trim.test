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

# Shared search store in a fresh folder outside the project
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] trim_test_[pid]]
proc store {} {
    set folder [file join $::scratch store_[incr ::stores]]
    file delete -force $folder
    return $folder
}

proc put {folder name text} {
    file mkdir $folder
    trim::write_file [file join $folder $name] $text
}

proc never_search {} {
    error "searched"
}

test shared-first "the first run searches and leaves its code" -body {
    set folder [store]
    list [trim::shared_code $folder key {expr 13} 10] [string trim [measure::slurp [file join $folder code]]]
} -result {13 13}

test shared-reuse "a later run takes the code without searching" -body {
    set folder [store]
    put $folder claim [pid]
    put $folder key key
    put $folder code 21
    trim::shared_code $folder key never_search 10
} -result 21 -match glob -output "trim: another run of this corner searches, waiting for its code in *\ntrim: code 21 from the shared search\n"

test shared-wait "a run waits for the code of a search still running" -body {
    set folder [store]
    put $folder claim [pid]
    put $folder key key
    exec sh -c "sleep 1; echo 9 > '[file join $folder code]'" &
    trim::shared_code $folder key never_search 100
} -result 9 -match glob -output *

test shared-other-inputs "a store of other inputs is left alone" -body {
    set folder [store]
    put $folder claim [pid]
    put $folder key other
    put $folder code 21
    trim::shared_code $folder key {expr 4} 10
} -result 4 -match glob -output *

test shared-failed "a failed search fails the runs that wait for it" -body {
    set folder [store]
    put $folder claim [pid]
    put $folder key key
    put $folder failed "code 16 gave no response"
    trim::shared_code $folder key never_search 10
} -returnCodes error -result {the shared search failed: code 16 gave no response} -match glob -output *

test shared-garbled "a garbled code fails" -body {
    set folder [store]
    put $folder claim [pid]
    put $folder key key
    put $folder code 3x
    trim::shared_code $folder key never_search 10
} -returnCodes error -result {the shared search left '3x', not a code} -match glob -output *

test shared-out-of-range "a code above 31 fails" -body {
    set folder [store]
    put $folder claim [pid]
    put $folder key key
    put $folder code 32
    trim::shared_code $folder key never_search 10
} -returnCodes error -result {the shared search left '32', not a code} -match glob -output *

test shared-dead "a searching run that ended without a code fails the others" -body {
    set folder [store]
    set gone [exec sh -c {echo $$}]
    put $folder claim $gone
    put $folder key key
    trim::shared_code $folder key never_search 10
} -returnCodes error -result "the searching run (process *) ended without a code" -match glob -output *

test shared-search-error "the searching run's error is its own and is left for the others" -body {
    set folder [store]
    list [catch {trim::shared_code $folder key never_search 10} message] $message \
        [measure::slurp [file join $folder failed]]
} -result {1 searched searched}

file delete -force $scratch

cleanupTests
