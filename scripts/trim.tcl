#!/usr/bin/env tclsh
# Production gain trim

source [file join [file dirname [info script]] simulate.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Nominal gain 0.5 V/pC on the difference of the two test currents, 0.9 uA for 250 ns
    variable target 0.1125
    variable firstBin 22.63e-6
    variable binLength 4e-6
    # The two-stage line settles in five bins, so the search starts in bin 6
    variable firstStep 6
    variable bits {16 8 4 2 1}
}

# Corner header with the search's own supply and temperature
proc trim::header {source temperature vdd vddd} {
    set handle [open $source r]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach line $lines {
        switch -regexp -- $line {
            {^\.temp } { lappend result ".temp $temperature" }
            {^\.param vdd=} { lappend result ".param vdd=$vdd" }
            {^\.param vddd=} { lappend result ".param vddd=$vddd" }
            default { lappend result $line }
        }
    }
    return [join $result \n]
}

# Time at the end of a bin, just before the next reset
proc trim::sample_time {bin} {
    variable firstBin
    variable binLength
    format %.9g [expr {$firstBin + ($bin + 1) * $binLength - 30e-9}]
}

proc trim::code_sources {code} {
    set text "* Trim code pins\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        append text "vtrim$bit trim${bit}_source 0 dc $level\nrtrim$bit trim${bit}_source trim$bit 10k\n"
    }
    return $text
}

# Deck body shared by the search and the check
proc trim::circuit {code} {
    return [join [list \
        ".include circuits/differencer.sp" \
        ".include circuits/phase_drivers.sp" \
        ".include benches/include/sequencer.inc" \
        ".include benches/include/supplies.inc" \
        ".include benches/include/trim_stimulus.inc" \
        ".include benches/include/short_line.inc" \
        "xdifferencer ob out ref rst rstb rstr rstrb smp smpb trim0 trim1 trim2 trim3 trim4 nbo pbo vdd 0 differencer" \
        "cout out 0 2p" \
        [code_sources $code]] \n]
}

# Successive approximation in one transient, changing the code between bins
proc trim::search_control {vdd} {
    variable bits
    variable firstStep
    variable target
    set stops {}
    set reads {}
    for {set step 0} {$step < [llength $bits]} {incr step} {
        set bin [expr {$firstStep + 2 * $step + 1}]
        lappend stops "stop when time = [sample_time $bin]"
        lappend reads [sample_time $bin]
    }
    set last [lindex $reads end]
    set text ".control\nshell ln -sf \$ROOT/build/rtl/sequencer.so sequencer.so\n"
    append text "save v(out) v(ref)\n"
    append text [join $stops \n] \n
    append text "tran 10n [format %.9g [expr {$last + 100e-9}]]\n"
    append text "let code = 16\nlet step = 0\n"
    append text "compose bits values 16 8 4 2 1\n"
    append text "while step < 5\n"
    append text "  let now = length(time) - 1\n"
    append text "  let response = v(out)\[now\] - v(ref)\[now\]\n"
    append text "  echo \"step $&step code $&code response $&response\"\n"
    append text "  if response < $target\n"
    append text "    let code = code - bits\[step\]\n"
    append text "  end\n"
    append text "  let step = step + 1\n"
    append text "  if step < 5\n"
    append text "    let code = code + bits\[step\]\n"
    append text "  end\n"
    foreach bit {0 1 2 3 4} {
        append text "  let level = floor(code / [expr {1 << $bit}]) % 2 * $vdd\n"
        append text "  alter vtrim$bit dc = $&level\n"
    }
    append text "  if step < 5\n    resume\n  end\nend\n"
    append text "echo \"trim_code = $&code\"\n.endc\n.end\n"
    return $text
}

# One response at the corner's own point with the code fixed
proc trim::check_control {} {
    variable firstStep
    set bin [expr {$firstStep + 1}]
    set text ".control\nshell ln -sf \$ROOT/build/rtl/sequencer.so sequencer.so\n"
    append text "save v(out) v(ref)\n"
    append text "tran 10n [format %.9g [expr {[sample_time $bin] + 100e-9}]]\n"
    append text "linearize v(out) v(ref)\n"
    append text "let index = floor([sample_time $bin] / 10n)\n"
    append text "let response = v(out)\[index\] - v(ref)\[index\]\n"
    append text "echo \"check_response = $&response\"\n.endc\n.end\n"
    return $text
}

proc trim::main {} {
    variable target

    # Run only when asked: 20 points of about 15 CPU-minutes each do not fit the CI time
    if {![info exists ::env(SIGNOFF_RUN_LONG)] || $::env(SIGNOFF_RUN_LONG) < 0.5} {
        puts "trim: skipped, run with --at run_long=1 (make trim)"
        return
    }
    simulate::require SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VDDD \
        SPICE_USERINIT_DIR
    set folder $::env(SIGNOFF_DIR)

    # Search at 27 C and 3.3 V with the corner's process
    set searchText "* trim search\n[header $::env(SIGNOFF_HEADER) 27 3.3 1.2]\n.include $::env(SIGNOFF_NETLIST)\n"
    append searchText [circuit 16] \n [search_control 3.3]
    set code [simulate::figure [simulate::run $folder search $searchText] trim_code]
    if {$code < 0 || $code > 31 || $code != int($code)} {
        error "search ended on code $code"
    }
    set code [expr {int($code)}]

    # Check at the corner's supply and temperature
    set checkText "* trim check\n[header $::env(SIGNOFF_HEADER) $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD) $::env(SIGNOFF_VDDD)]\n"
    append checkText ".include $::env(SIGNOFF_NETLIST)\n" [circuit $code] \n [check_control]
    set response [simulate::figure [simulate::run $folder check $checkText] check_response]
    puts "trim_code = $code"
    puts [format "gain_err_pct = %.4g" [expr {100.0 * ($response / $target - 1.0)}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {trim::main} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
