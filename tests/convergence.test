# Convergence record tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts convergence.tcl]

# Deck variants
test halve-default "a transient without a cap takes its step as the cap" -body {
    convergence::halve_step "tran 10n 54.5u uic"
} -result {tran 10n 54.5u 0 5e-09 uic}

test halve-explicit "an explicit cap is halved" -body {
    convergence::halve_step "tran 10n 83.5u 0 50n"
} -result {tran 10n 83.5u 0 2.5e-08}

test halve-short "a short run caps at a fiftieth of its length" -body {
    convergence::halve_step "tran 10n 100n"
} -result {tran 10n 100n 0 1e-09}

test halve-garbled "an unreadable transient line fails" -body {
    convergence::halve_step "tran"
} -returnCodes error -match glob -result {cannot read*}

test tighter-known "every tolerance of the option line is a decade tighter" -body {
    convergence::variant "title\n.option seed=1 method=trap reltol=1e-4 vntol=2e-6 klu\nr1 a 0 1k" tighter
} -result "title\n.option seed=1 method=trap reltol=1e-05 vntol=2e-07 klu\nr1 a 0 1k"

test tighter-every-line "a deck's own option line is tightened as well as the header's" -body {
    convergence::variant "title\n.option seed=1 method=gear reltol=1e-4\n.option reltol=1e-3 klu\nr1 a 0 1k" tighter
} -result "title\n.option seed=1 method=gear reltol=1e-05\n.option reltol=0.0001 klu\nr1 a 0 1k"

test tighter-missing "a deck without reltol fails" -body {
    convergence::variant "title\n.option method=trap\n" tighter
} -returnCodes error -result {the deck has no reltol}

test variant-two-tran "a deck with two transients fails" -body {
    convergence::variant "tran 10n 1u\ntran 10n 2u\n" halfstep
} -returnCodes error -result {expected one transient line, found 2}

test number-suffix "SPICE scale suffixes are read" -body {
    list [expr {abs([convergence::number 54.5u] - 54.5e-6) < 1e-18}] [convergence::number 2meg] \
        [expr {abs([convergence::number 10n] - 1e-8) < 1e-21}]
} -result {1 2000000.0 1}

test number-garbled "a word is not a number" -body {
    convergence::number oops
} -returnCodes error -result {'oops' is not a number}

# Judging the moves
test judge-known "a move under a tenth of the margin passes" -body {
    set results [dict create set {gain 1.0} tighter {gain 1.004} halfstep {gain 0.999}]
    convergence::judge $results {gain 0.05}
} -result {ok {{gain 1.0 1.004 0.999 0.0040000000000000036 0.05 ok}}}

test judge-factor "a move of twice the allowance fails" -body {
    set results [dict create set {gain 1.0} tighter {gain 1.01} halfstep {gain 1.0}]
    lindex [convergence::judge $results {gain 0.05}] 0
} -result moved

test judge-order "the larger move counts from either variant" -body {
    set first [dict create set {gain 1.0} tighter {gain 1.001} halfstep {gain 0.99}]
    set second [dict create set {gain 1.0} tighter {gain 0.99} halfstep {gain 1.001}]
    list [lindex [convergence::judge $first {gain 0.05}] 0] [lindex [convergence::judge $second {gain 0.05}] 0]
} -result {moved moved}

test judge-missing "a variant that printed no figure fails" -body {
    set results [dict create set {gain 1.0} tighter {} halfstep {gain 1.0}]
    convergence::judge $results {gain 0.05}
} -returnCodes error -result {tighter run printed no gain}

test figures-garbled "a garbled value is not a figure" -body {
    simulate::figures "gain = 0.06\nspread = oops\n"
} -result {gain 0.06}

cleanupTests
