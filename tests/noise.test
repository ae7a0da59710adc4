# Output noise tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts noise.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc simulated {args} {
    set values [dict create read_noise_v2 1e-8 reset_noise_v2 4e-8 bucket_f 4e-12 charge_gain 0.5e12]
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

proc good_log {} {
    return [join {
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        "read_out_v = -2.0845e-04"
        "bucket_f = 4.0414592033e-12"
        "charge_gain = 4.9464312307e+11"
        "plate_gain = -2.002124405e+00"
        "ref_gain = 3.1730524814e+00"
        "read_noise_v2 = 8.2980486133e-08"
        "reset_out_v = 4.5368e-05"
        "reset_noise_v2 = 1.0042565941e-07"
    } \n]
}

# Arithmetic of the estimate
test combine-known "read, reset and 33 transfers of a 4 pF bucket at 27 C" -body {
    set result [noise::combine [simulated] 27]
    list [near [dict get $result noise_mv] 0.432149 1e-6] [near [dict get $result line_mv] 0.369801 1e-6] \
        [near [dict get $result differencer_mv] 0.223607 1e-6] [near [dict get $result read_mv] 0.1 1e-9] \
        [near [dict get $result reset_mv] 0.2 1e-9] [near [dict get $result line_bucket_mv] 0.130744 1e-6] \
        [near [dict get $result bucket_pf] 4.0 1e-9] [near [dict get $result charge_gain_v_per_pc] 0.5 1e-9]
} -result {1 1 1 1 1 1 1 1}

test combine-temperature "kT follows the corner's temperature" -body {
    set result [noise::combine [simulated] 70]
    list [near [dict get $result line_mv] 0.395404 1e-6] [near [dict get $result noise_mv] 0.454251 1e-6]
} -result {1 1}

test combine-gain "the line grows with the bucket and the square of the charge gain" -body {
    set result [noise::combine [simulated bucket_f 8e-12 charge_gain 0.25e12] 27]
    near [dict get $result line_mv] [expr {0.369801 / sqrt(2)}] 1e-6
} -result 1

test combine-states "the read and reset terms keep their places" -body {
    set result [noise::combine [simulated read_noise_v2 9e-8 reset_noise_v2 1e-8] 27]
    list [near [dict get $result read_mv] 0.3 1e-9] [near [dict get $result reset_mv] 0.1 1e-9]
} -result {1 1}

test combine-missing "a missing charge gain fails" -body {
    noise::combine [dict remove [simulated] charge_gain] 27
} -returnCodes error -result {missing 'charge_gain'}

test combine-zero "a zero read noise fails" -body {
    noise::combine [simulated read_noise_v2 0] 27
} -returnCodes error -match glob -result {'read_noise_v2' is not positive*}

test combine-nan "a nan reset noise fails" -body {
    noise::combine [simulated reset_noise_v2 nan] 27
} -returnCodes error -match glob -result {'reset_noise_v2' is not positive*}

# Figures from the simulation log
test figures-known "every figure is read" -body {
    set values [noise::read_figures [good_log]]
    list [llength [dict keys $values]] [near [dict get $values reset_noise_v2] 1.0042565941e-07 1e-18]
} -result {8 1}

test figures-missing "a log without the reset noise fails" -body {
    noise::read_figures [string map {"reset_noise_v2 = 1.0042565941e-07" ""} [good_log]]
} -returnCodes error -result {no 'reset_noise_v2' in the simulation log}

test figures-nan "a nan noise fails" -body {
    noise::read_figures [string map {"read_noise_v2 = 8.2980486133e-08" "read_noise_v2 = nan"} [good_log]]
} -returnCodes error -result {'read_noise_v2' is not a number: nan}

test figures-garbled "a garbled bucket capacitance fails" -body {
    noise::read_figures [string map {"bucket_f = 4.0414592033e-12" "bucket_f = 4.04x-12"} [good_log]]
} -returnCodes error -result {'bucket_f' is not a number: 4.04x-12}

test figures-empty "an empty log fails" -body {
    noise::read_figures ""
} -returnCodes error -match glob -result {no '*' in the simulation log}

test log-error "an ngspice error line fails" -body {
    noise::check_log "op\nError: no assignment found.\n"
} -returnCodes error -result {ngspice reported: Error: no assignment found.}

test log-klu "a run under KLU fails" -body {
    noise::check_log "Using KLU as Direct Linear Solver\n"
} -returnCodes error -match glob -result {*KLU*}

test log-temperature "a run at another temperature fails" -body {
    noise::check_temperature [good_log] 70
} -returnCodes error -result {the simulation ran at 27.000000 C and the header says 70 C}

# Noise terms of each state
test terms-known "positive terms are counted" -body {
    noise::check_terms [makeFile "onoise_total = 8.3e-08\nonoise_total_n.xbias.xrno.nr1_body thermal noise = 8.9e-09\ninoise_total = -1\n" terms.txt]
} -result 2

test terms-negative "a negative switch term fails" -body {
    noise::check_terms [makeFile "onoise_total = 8.3e-08\nonoise_total_n.xdiff.xnetwork.xreset.xn.nsg13_hv_nmos_idid = -1.5e-09\n" terms.txt]
} -returnCodes error -result {noise term 'onoise_total_n.xdiff.xnetwork.xreset.xn.nsg13_hv_nmos_idid' is negative: -1.5e-09}

test terms-nan "a nan term fails" -body {
    noise::check_terms [makeFile "onoise_total = nan\n" terms.txt]
} -returnCodes error -result {noise term 'onoise_total' is not a number: nan}

test terms-empty "a file without terms fails" -body {
    noise::check_terms [makeFile "" terms.txt]
} -returnCodes error -match glob -result {no noise terms in *}

test terms-missing "a missing terms file fails" -body {
    noise::check_terms [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {cannot read the noise terms*}

# Temperature from the corner header
test header-known "the header's .temp is read" -body {
    noise::temperature [makeFile ".option seed=1 method=gear reltol=1e-4\n.temp 70\n.param vdd=3.6\n" header.spice]
} -result 70.0

test header-klu "KLU leaves the options and every other option stays" -body {
    noise::header [makeFile ".lib models.lib mos_tt\n.option seed=1 method=trap reltol=1e-4 klu\n.temp 27\n" header.spice]
} -result ".lib models.lib mos_tt\n.option seed=1 method=trap reltol=1e-4\n.temp 27\n"

test header-missing-temp "a header without .temp fails" -body {
    noise::temperature [makeFile ".param vdd=3.3\n" header.spice]
} -returnCodes error -match glob -result {no .temp in the header*}

# Whole estimate with a stand-in simulator
proc fake_ngspice {folder status text} {
    file mkdir $folder
    set handle [open [file join $folder ngspice] w]
    puts $handle "#!/bin/sh\nprintf '%s\\n' '$text'\nexit $status"
    close $handle
    file attributes [file join $folder ngspice] -permissions 0755
}

proc with_fake_ngspice {status text} {
    set bin [file join [temporaryDirectory] fake_bin]
    fake_ngspice $bin $status $text
    set savedPath $::env(PATH)
    set savedPdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PATH) "$bin:$savedPath"
    if {$savedPdk eq ""} {
        set ::env(PDK_ROOT) [temporaryDirectory]
    }
    set header [makeFile ".temp 27\n" header.spice]
    set code [catch {noise::estimate $header $header [file join [temporaryDirectory] noise_run]} result]
    set ::env(PATH) $savedPath
    if {$savedPdk eq ""} {
        unset ::env(PDK_ROOT)
    }
    file delete -force $bin [file join [temporaryDirectory] noise_run]
    return -code $code $result
}

test estimate-garbled "garbled simulator output fails" -body {
    with_fake_ngspice 0 "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nread_out_v = 0.0\nbucket_f = #####"
} -returnCodes error -result {'bucket_f' is not a number: #####}

test estimate-no-output "a simulator that prints nothing fails" -body {
    with_fake_ngspice 0 ""
} -returnCodes error -result {no analysis temperature in the simulation log}

test estimate-status "a simulator that exits with an error fails" -body {
    with_fake_ngspice 1 "Error: unknown subckt"
} -returnCodes error -match glob -result {the noise simulation failed*}

test header-missing "a missing header fails before any simulation" -body {
    noise::estimate [file join [temporaryDirectory] absent.spice] [file join [temporaryDirectory] absent.spice] \
        [file join [temporaryDirectory] noise_run]
} -returnCodes error -match glob -result {cannot read the header*}

cleanupTests
