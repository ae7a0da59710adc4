#!/usr/bin/env tclsh
# Output noise estimate

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    variable transfers 33
    variable acFrequency 1e4
    # The reset of every bin removes anything slower than the 1 kHz bin rate
    variable band {1e3 10e9}
    variable figures {
        read_out_v reset_out_v bucket_f charge_gain plate_gain ref_gain read_noise_v2 reset_noise_v2
    }
}

# Read the temperature from the corner header
proc noise::temperature {header} {
    if {[catch {open $header r} handle]} {
        error "cannot read the header $header"
    }
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> value] || ![number $value]} {
        error "no .temp in the header $header"
    }
    return [expr {double($value)}]
}

# Accept only finite numbers
proc noise::number {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} result]} {
        return 0
    }
    expr {abs($result) < 1e300}
}

# Run the read state, then the reset state with the probe weighted from the read state's gains
proc noise::control {} {
    variable acFrequency
    variable band
    lassign $band low high
    set ac "ac lin 1 $acFrequency $acFrequency"
    return [join [list \
        ".control" \
        "set sqrnoise" \
        "op" \
        "let read_out_v = v(out) - v(ref)" \
        "let supply = v(vdd)" \
        "set supply = \"\$&supply\"" \
        "print read_out_v" \
        "* measure the bucket and its charge gain" \
        $ac \
        "let omega = 2 * pi * $acFrequency" \
        "let bucket_f = imag(1 / v(ob)) / omega" \
        "let charge_gain = abs(v(out) - v(ref)) * omega" \
        "let plate_gain = real(v(out) / v(xdiff.xnetwork.plate))" \
        "set plategain = \"\$&plate_gain\"" \
        "print bucket_f charge_gain plate_gain" \
        "* measure the noise gain from REF" \
        "alter iob acmag = 0" \
        "alter iref acmag = 1" \
        $ac \
        "let ref_gain = real(v(out) / v(ref))" \
        "set refgain = \"\$&ref_gain\"" \
        "print ref_gain" \
        "alter iob acmag = 1" \
        "alter iref acmag = 0" \
        "* integrate the read state" \
        "noise v(out, ref) iob dec 20 $low $high 1" \
        "let read_noise_v2 = onoise_total" \
        "print read_noise_v2" \
        "print all > output_noise_read.txt" \
        "* switch to the reset state" \
        "alter esum gain = \$refgain" \
        "alter eplate gain = \$plategain" \
        "alter vrst dc = \$supply" \
        "alter vrstb dc = 0" \
        "alter vrstr dc = \$supply" \
        "alter vrstrb dc = 0" \
        "op" \
        "let reset_out_v = v(out) - v(ref)" \
        "print reset_out_v" \
        "* integrate the stored reset error" \
        "noise v(probe) iob dec 20 $low $high 1" \
        "let reset_noise_v2 = onoise_total" \
        "print reset_noise_v2" \
        "print all > output_noise_reset.txt" \
        ".endc" \
        ".end"] \n]
}

# Copy the corner header without KLU
# ngspice refuses .noise under KLU, so klu is dropped from the options here. The solver does not
# change the converged answer, and every other option stays the sign-off's.
proc noise::header {source} {
    if {[catch {open $source r} handle]} {
        error "cannot read the header $source"
    }
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.options?\s} $line]} {
            set line [join [lsearch -all -inline -not -nocase [regexp -all -inline {\S+} $line] klu]]
        }
        lappend result $line
    }
    return [join $result \n]
}

# Compose the deck from the header, the netlist and the circuit
proc noise::deck {header netlist} {
    variable root
    return [join [list \
        "* output noise estimate" \
        [header $header] \
        ".include [file normalize $netlist]" \
        ".include [file join $root benches include output_noise.inc]" \
        [control]] \n]
}

# Point ngspice at the kit's models and the project
proc noise::spiceinit {folder} {
    variable root
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $handle "osdi [file join $osdi $model.osdi]"
    }
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

# Run ngspice in the folder and keep its log
proc noise::run {folder text} {
    set deck [file join $folder output_noise.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set status [catch {exec env SPICE_USERINIT_DIR=$folder sh -c "cd '$folder' && ngspice -b '$deck'" 2>@1} log]
    set handle [open [file join $folder output_noise.log] w]
    puts $handle $log
    close $handle
    if {$status} {
        error "the noise simulation failed, see [file join $folder output_noise.log]"
    }
    check_log $log
    return $log
}

# Fail on any error line, and on KLU, which breaks .noise
proc noise::check_log {log} {
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^Error\M|Cannot alter|no such variable} $line]} {
            error "ngspice reported: $line"
        }
        if {[regexp {Using KLU} $line]} {
            error "the run used KLU, and .noise needs the sparse solver"
        }
    }
}

# Pick the named figures from the log
proc noise::read_figures {log} {
    variable figures
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && $name in $figures} {
            if {![number $value]} {
                error "'$name' is not a number: $value"
            }
            dict set values $name [expr {double($value)}]
        }
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "no '$name' in the simulation log"
        }
    }
    return $values
}

# Check that ngspice ran at the header's temperature
proc noise::check_temperature {log temperature} {
    if {![regexp {Doing analysis at TEMP = (\S+)} $log -> simulated] || ![number $simulated]} {
        error "no analysis temperature in the simulation log"
    }
    if {abs($simulated - $temperature) > 0.01} {
        error "the simulation ran at $simulated C and the header says $temperature C"
    }
}

# Check that no noise term is negative or not a number
proc noise::check_terms {file} {
    if {[catch {open $file r} handle]} {
        error "cannot read the noise terms in $file"
    }
    set text [read $handle]
    close $handle
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^(onoise_total[^=]*?) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {![number $value]} {
            error "noise term '$name' is not a number: $value"
        }
        if {$value < 0} {
            error "noise term '$name' is negative: $value"
        }
        incr count
    }
    if {$count == 0} {
        error "no noise terms in $file"
    }
    return $count
}

# Combine the simulated figures into the noise at OUT, in mV rms
proc noise::combine {values temperature} {
    variable boltzmann
    variable transfers
    foreach name {read_noise_v2 reset_noise_v2 bucket_f charge_gain} {
        if {![dict exists $values $name]} {
            error "missing '$name'"
        }
        set value [dict get $values $name]
        if {![number $value] || $value <= 0} {
            error "'$name' is not positive: $value"
        }
    }
    if {![number $temperature] || $temperature <= -273.15} {
        error "not a temperature: $temperature"
    }
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    set bucket [dict get $values bucket_f]
    set gain [dict get $values charge_gain]
    set read [dict get $values read_noise_v2]
    set reset [dict get $values reset_noise_v2]

    # Each transfer ends in subthreshold, where the channel's shot noise leaves kT*C/2 of charge
    # variance in the packet. The two packets of a difference cross the line apart, so it doubles.
    set packet [expr {$transfers * $kt * $bucket / 2.0}]
    set line [expr {2.0 * $packet * $gain * $gain}]

    set total [expr {$read + $reset + $line}]
    return [dict create \
        noise_mv [expr {1e3 * sqrt($total)}] \
        differencer_mv [expr {1e3 * sqrt($read + $reset)}] \
        read_mv [expr {1e3 * sqrt($read)}] \
        reset_mv [expr {1e3 * sqrt($reset)}] \
        line_mv [expr {1e3 * sqrt($line)}] \
        line_bucket_mv [expr {1e3 * sqrt($packet) / $bucket}] \
        bucket_pf [expr {1e12 * $bucket}] \
        charge_gain_v_per_pc [expr {1e-12 * $gain}] \
        temp_c $temperature]
}

# Estimate the rms noise at OUT for one corner, returned as a dict
#
# | key | value |
# |---|---|
# | noise_mv | all terms at OUT, mV rms |
# | differencer_mv | read and reset states together |
# | read_mv | read state, integrated from the bin rate |
# | reset_mv | charge that RST leaves on the summing node, seen at OUT |
# | line_mv | the line's transfers in both packets, at OUT |
# | line_bucket_mv | the line's transfers in one packet, at the output bucket |
# | bucket_pf | simulated output bucket |
# | charge_gain_v_per_pc | OUT volts per pC at OB |
# | temp_c | temperature of the corner header |
proc noise::estimate {header netlist folder} {
    set temperature [temperature $header]
    file mkdir $folder
    set folder [file normalize $folder]
    spiceinit $folder
    puts "noise: running the read and reset states at $temperature C in $folder"
    set started [clock milliseconds]
    set log [run $folder [deck $header $netlist]]
    check_temperature $log $temperature
    set values [read_figures $log]
    foreach {name state} {read_out_v read reset_out_v reset} {
        if {abs([dict get $values $name]) > 0.1} {
            error "OUT sits [dict get $values $name] V from REF in the $state state"
        }
    }
    foreach state {read reset} {
        set count [check_terms [file join $folder output_noise_$state.txt]]
        puts "noise: $count terms of the $state state, none negative"
    }
    set result [combine $values $temperature]
    puts [format "noise: %.3g mV rms at OUT in %.1f s" [dict get $result noise_mv] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $result
}

# Print the estimate for a header, a netlist and a run folder
proc noise::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh scripts/noise.tcl HEADER NETLIST FOLDER"
    }
    set result [estimate {*}$arguments]
    foreach name [dict keys $result] {
        puts [format "%s = %.4g" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {noise::main $argv} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
