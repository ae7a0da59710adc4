#!/usr/bin/env tclsh
# Production gain trim

source [file join [file dirname [info script]] simulate.tcl]

namespace eval trim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Nominal gain 0.5 V/pC on the difference of the two test currents, 0.9 uA for 250 ns
    variable target 0.1125
    # A code step moves the gain by about 1 %, so a bit stays set down to half a step below the target
    variable halfStep 0.005
    variable bits {16 8 4 2 1}
    # Screening limit of the tester
    variable limitPct 3.0
    variable firstBin 22.63e-6
    variable binLength 4e-6
    # The output bucket settles in three bins after the line clear, so bin 3 is the first read
    variable firstRead 3
    # The response at a 20 ns step cap is within 0.03 % of that at 10 ns. A cap above the
    # sequencer's 12 ns output delay is safe because the edge marker puts a time point 1 ns before
    # every output edge, so no step passes one.
    variable stepCap 20n
}

# Successive approximation, most significant bit first
# A larger code adds trim capacitance to C2 and lowers the gain, so a bit stays set while the
# response reaches the target less half a step. measure takes a code and returns the response in
# volts.
proc trim::search {measure} {
    variable bits
    variable target
    variable halfStep
    set code 0
    foreach bit $bits {
        set trial [expr {$code | $bit}]
        set response [{*}$measure $trial]
        if {![string is double -strict $response] || !($response > 0.0 && $response < 1.0)} {
            error "code $trial gave no response ('$response')"
        }
        if {$response >= $target * (1.0 - $halfStep)} {
            set code $trial
        }
        puts [format "trim: code %2d response %.6f V, code now %d" $trial $response $code]
    }
    return $code
}

proc trim::gain_error_pct {response} {
    variable target
    expr {100.0 * ($response / $target - 1.0)}
}

# Time just before the end of a bin, when OUT is read
proc trim::read_time {bin} {
    variable firstBin
    variable binLength
    expr {$firstBin + ($bin + 1) * $binLength - 30e-9}
}

# Polarity of a bin's response: 1 uA arrives in the odd bins after 0.1 uA
proc trim::polarity {bin} {
    expr {$bin % 2 ? 1 : -1}
}

# One figure that ngspice echoed, which must be a number
proc trim::read_figure {text name} {
    set value {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*$" $line -> value]} {
            break
        }
    }
    if {$value eq {}} {
        error "no '$name' in the simulation output"
    }
    if {![measure::finite $value]} {
        error "'$name' is not a number: '$value'"
    }
    return $value
}

# Corner header with the run's own supplies and temperature
proc trim::header {source temperature vdd vddd} {
    set result {}
    foreach line [split [measure::slurp $source] \n] {
        switch -regexp -- $line {
            {^\.temp } { lappend result ".temp $temperature" }
            {^\.param vdd=} { lappend result ".param vdd=$vdd" }
            {^\.param vddd=} { lappend result ".param vddd=$vddd" }
            default { lappend result $line }
        }
    }
    return [join $result \n]
}

proc trim::code_sources {code} {
    set text "* Trim code pins\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        append text "vtrim$bit trim${bit}_source 0 dc $level\nrtrim$bit trim${bit}_source trim$bit 10k\n"
    }
    return $text
}

proc trim::deck {title temperature vdd vddd code} {
    return [join [list "* $title" \
        [header $::env(SIGNOFF_HEADER) $temperature $vdd $vddd] \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include circuits/differencer.sp" \
        ".include circuits/phase_drivers.sp" \
        ".include benches/include/sequencer.inc" \
        ".include benches/include/supplies.inc" \
        ".include benches/include/trim_stimulus.inc" \
        ".include benches/include/trim_path.inc" \
        [code_sources $code] \
        ".end"] \n]
}

# Interactive ngspice run
# The search needs the simulator paused between bins, so ngspice runs in pipe mode and every
# command is followed by an echoed marker that ends its output.
proc trim::start {folder name text} {
    variable root
    set deck [file join $folder $name.sp]
    write_file $deck $text
    set library [file join $root build rtl sequencer.so]
    if {![file exists $library]} {
        error "$library is missing, run make rtl"
    }
    file delete [file join $folder sequencer.so]
    file link -symbolic [file join $folder sequencer.so] $library
    set ::env(ROOT) $root
    puts "trim: running $name in $folder"
    set command [list sh -c "cd '$folder' && exec ngspice -p '$deck' 2>&1"]
    set channel [open |$command r+]
    fconfigure $channel -buffering line
    set log [open [file join $folder $name.log] w]
    set session [dict create channel $channel log $log name $name folder $folder]
    send $session "set noaskquit"
    return $session
}

proc trim::send {session command} {
    set channel [dict get $session channel]
    puts $channel $command
    puts $channel "echo @@end"
    flush $channel
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "[dict get $session name]: ngspice ended during '$command', see [file join [dict get $session folder] [dict get $session name].log]"
        }
        puts [dict get $session log] $line
        if {$line eq "@@end"} {
            break
        }
        if {[regexp $simulate::failures $line]} {
            error "[dict get $session name]: '[string trim $line]', see [file join [dict get $session folder] [dict get $session name].log]"
        }
        append output $line \n
    }
    return $output
}

proc trim::finish {session} {
    send $session "rusage all"
    set channel [dict get $session channel]
    puts $channel quit
    flush $channel
    while {[gets $channel line] >= 0} {
        puts [dict get $session log] $line
    }
    close [dict get $session log]
    close $channel
}

# OUT - REF at the end of a bin, with the bin's polarity taken out
proc trim::read_bin {session bin} {
    set output [send $session "let trim_last = length(time) - 1\nlet trim_time = time\[trim_last\]\nlet trim_out = v(out)\[trim_last\] - v(ref)\[trim_last\]\necho trim_time = \$&trim_time\necho trim_out = \$&trim_out"]
    set time [read_figure $output trim_time]
    set expected [read_time $bin]
    if {$time < $expected || $time > $expected + 50e-9} {
        error "bin $bin was read at $time s, not at $expected s"
    }
    expr {[polarity $bin] * [read_figure $output trim_out]}
}

proc trim::set_code {session vdd code} {
    for {set bit 0} {$bit < 5} {incr bit} {
        send $session "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
}

# Search at 27 C and 3.3 V in one transient, a bin a step
proc trim::search_run {folder} {
    variable bits
    variable firstRead
    variable nextBin
    variable running
    set session [start $folder search [deck "trim search" 27 3.3 1.2 0]]
    send $session "save v(out) v(ref)"
    set last [expr {$firstRead + [llength $bits] - 1}]
    for {set bin $firstRead} {$bin <= $last} {incr bin} {
        send $session "stop when time = [format %.9g [read_time $bin]]"
    }
    set nextBin $firstRead
    set running 0
    set code [search [list trim::next_bin $session 3.3 [read_time $last]]]
    finish $session
    return $code
}

# Set the code, run to the end of the next bin and read it
# The code changes 30 ns before the bin ends, after the read and before RST clears C2.
proc trim::next_bin {session vdd end code} {
    variable stepCap
    variable nextBin
    variable running
    set_code $session $vdd $code
    if {$running} {
        send $session resume
    } else {
        send $session "tran $stepCap [format %.9g [expr {$end + 20e-9}]] uic"
        set running 1
    }
    set response [read_bin $session $nextBin]
    incr nextBin
    return $response
}

# Check at the run's own supply and temperature with the code fixed
proc trim::check_run {folder code} {
    variable firstRead
    variable stepCap
    set session [start $folder check [deck "trim check" $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD) $::env(SIGNOFF_VDDD) $code]]
    send $session "save v(out) v(ref)"
    send $session "stop when time = [format %.9g [read_time $firstRead]]"
    send $session "tran $stepCap [format %.9g [expr {[read_time $firstRead] + 20e-9}]] uic"
    set response [read_bin $session $firstRead]
    finish $session
    return $response
}

# What the search's result depends on: its deck without comments, with each included file's text
# in place of its path (the netlist's path names the run's folder), and this script
proc trim::search_key {} {
    variable root
    set key {}
    foreach line [split [deck "trim search" 27 3.3 1.2 0] \n] {
        if {[string match {\**} $line]} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $root $path]
            }
            append key ".include\n[measure::slurp $path]\n"
        } else {
            append key "$line\n"
        }
    }
    append key [measure::slurp [file join $root scripts trim.tcl]]
    return $key
}

# Code of a trim search that the runs of one corner share
# The tester searches once, at 27 C and 3.3 V, and every point of the corner checks that code, so
# the run that claims the store searches and the others wait for its code. A store made for other
# inputs is left alone and the run searches by itself. search is a command that returns the code.
proc trim::shared_code {store key search {poll 2000}} {
    file mkdir $store
    set claimFile [file join $store claim]
    set keyFile [file join $store key]
    set codeFile [file join $store code]
    set failedFile [file join $store failed]
    if {![catch {open $claimFile {WRONLY CREAT EXCL}} handle]} {
        puts $handle [pid]
        close $handle
        write_file $keyFile.tmp $key
        file rename -force $keyFile.tmp $keyFile
        if {[catch {uplevel #0 $search} code]} {
            write_file $failedFile $code
            error $code
        }
        write_file $codeFile.tmp $code
        file rename -force $codeFile.tmp $codeFile
        return $code
    }

    puts "trim: another run of this corner searches, waiting for its code in $store"
    while {1} {
        if {[file exists $keyFile] && [measure::slurp $keyFile] ne $key} {
            puts "trim: that search had other inputs, searching here"
            return [uplevel #0 $search]
        }
        if {[file exists $codeFile]} {
            set code [string trim [measure::slurp $codeFile]]
            if {![string is integer -strict $code] || $code < 0 || $code > 31} {
                error "the shared search left '$code', not a code"
            }
            puts "trim: code $code from the shared search"
            return $code
        }
        if {[file exists $failedFile]} {
            error "the shared search failed: [measure::slurp $failedFile]"
        }
        set owner [string trim [measure::slurp $claimFile]]
        if {$owner ne "" && [catch {exec kill -0 $owner}]} {
            if {![file exists $codeFile]} {
                error "the searching run (process $owner) ended without a code"
            }
        }
        after $poll
    }
}

proc trim::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc trim::main {} {
    variable bits
    variable limitPct
    simulate::require SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP
    set folder $::env(SIGNOFF_DIR)

    # Search the code, once for the points of a corner
    puts "trim: search at 27 C, VDD 3.3 V and VDDD 1.2 V"
    # The store is named for the corner and any mismatch seed; the key decides whether it serves
    set store trim_search
    foreach name {SIGNOFF_CORNER SIGNOFF_SEED} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            append store _$::env($name)
        }
    }
    set store [file join [file dirname $folder] $store]
    set code [shared_code $store [search_key] [list trim::search_run $folder]]
    puts "trim_code = $code"
    if {$code == 0 || $code == 2 * [lindex $bits 0] - 1} {
        puts "trim: code $code is the end of the trim range"
    }

    # Check it at the run's point
    puts "trim: check at $::env(SIGNOFF_TEMP) C and $::env(SIGNOFF_VDD) V"
    set response [check_run $folder $code]
    set errorPct [gain_error_pct $response]
    puts [format "check_response = %.6f" $response]
    puts [format "gain_err_pct = %.4g" $errorPct]
    if {abs($errorPct) > $limitPct} {
        puts [format "trim: FAIL, gain error %.2f %% at code %d" $errorPct $code]
    } else {
        puts [format "trim: pass, gain error %.2f %% at code %d" $errorPct $code]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {trim::main} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
