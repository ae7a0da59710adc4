#!/usr/bin/env tclsh
# Convergence record of a bench

source [file join [file dirname [info script]] simulate.tcl]

namespace eval convergence {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/correlator.toml
}

# SPICE number with an optional scale suffix
proc convergence::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return $text
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.e\]+)${suffix}\[a-z\]*\$" $text -> mantissa] && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "'$text' is not a number"
}

# Transient line with its largest step halved
proc convergence::halve_step {line} {
    set words [regexp -all -inline {\S+} $line]
    set uic [expr {[lindex $words end] eq "uic"}]
    if {$uic} {
        set words [lrange $words 0 end-1]
    }
    if {[llength $words] < 3 || [llength $words] > 5} {
        error "cannot read the transient line '$line'"
    }
    lassign $words command step stop start cap
    if {$start eq ""} {
        set start 0
    }
    if {$cap eq ""} {
        set cap [expr {min([number $step], ([number $stop] - [number $start]) / 50.0)}]
    } else {
        set cap [number $cap]
    }
    set result [list $command $step $stop $start [format %.6g [expr {$cap / 2.0}]]]
    if {$uic} {
        lappend result uic
    }
    return [join $result " "]
}

# Deck text of one variant: its own set, every option line a decade tighter, or half the step cap
proc convergence::variant {text name} {
    switch -- $name {
        set {
            return $text
        }
        tighter {
            set lines {}
            set found 0
            foreach line [split $text \n] {
                if {[regexp {^\.option\s} $line]} {
                    foreach name {reltol vntol abstol chgtol} {
                        if {[regexp "\\m$name=(\\S+)" $line -> value]} {
                            set value [format %.3g [expr {[number $value] / 10.0}]]
                            regsub "\\m$name=\\S+" $line "$name=$value" line
                            incr found
                        }
                    }
                }
                lappend lines $line
            }
            if {!$found} {
                error "the deck has no reltol"
            }
            return [join $lines \n]
        }
        halfstep {
            set lines {}
            set found 0
            foreach line [split $text \n] {
                if {[regexp {^\s*tran\s} $line]} {
                    set line [halve_step $line]
                    incr found
                }
                lappend lines $line
            }
            if {$found != 1} {
                error "expected one transient line, found $found"
            }
            return [join $lines \n]
        }
        default {
            error "unknown variant '$name'"
        }
    }
}

# Start one variant in its own folder and return the folder
proc convergence::start_variant {bench source name} {
    variable root
    set folder [file join $root build convergence $bench $name]
    file delete -force $folder
    file mkdir $folder
    foreach file [glob -directory [file dirname $source] *] {
        if {[file isfile $file] && [file extension $file] ni {.sp .log .dat}} {
            file copy $file $folder
        }
    }
    set text [variant [measure::slurp $source] $name]
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle
    puts stderr "convergence: running $bench ($name)"
    set init [file join $root build signoff correlator.sim.$bench spice]
    exec env SPICE_USERINIT_DIR=$init PDK=ihp-sg13g2 ROOT=$root \
        sh -c "cd '$folder' && { ngspice -b run.sp > run.log 2>&1; echo \$? > status; }" &
    return $folder
}

# Wait for a started variant and return its figures
proc convergence::finish_variant {bench post name folder} {
    set status [file join $folder status]
    while {![file exists $status] || [string trim [measure::slurp $status]] eq ""} {
        after 5000
    }
    set code [string trim [measure::slurp $status]]
    set log [measure::slurp [file join $folder run.log]]
    if {$code ne "0" || [regexp -line {^\s*(Error|ERROR)\b|Timestep too small|simulation aborted} $log]} {
        error "$bench ($name) failed, see [file join $folder run.log]"
    }
    set found [simulate::figures $log]
    if {$post ne ""} {
        set found [dict merge $found [simulate::figures [exec env SIGNOFF_DIR=$folder sh -c "cd '[pwd]' && $post"]]]
    }
    return $found
}

# Largest move of each figure against a tenth of its margin
proc convergence::judge {results margins} {
    set rows {}
    set worst ok
    foreach {figure margin} $margins {
        set values {}
        foreach name {set tighter halfstep} {
            if {![dict exists $results $name $figure]} {
                error "$name run printed no $figure"
            }
            lappend values [dict get $results $name $figure]
        }
        lassign $values base tighter half
        set move [expr {max(abs($tighter - $base), abs($half - $base))}]
        set verdict [expr {$move < $margin / 10.0 ? "ok" : "moved"}]
        if {$verdict ne "ok"} {
            set worst moved
        }
        lappend rows [list $figure $base $tighter $half $move $margin $verdict]
    }
    return [list $worst $rows]
}

proc convergence::main {argv} {
    variable root
    variable config
    set reuse 0
    if {[lindex $argv 0] eq "-reuse"} {
        set reuse 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 4 || [llength $argv] % 2 != 0} {
        error "usage: convergence.tcl ?-reuse? BENCH POST|- FIGURE MARGIN ?FIGURE MARGIN ...?"
    }
    lassign $argv bench post
    if {$post eq "-"} {
        set post ""
    }
    set margins [lrange $argv 2 end]
    cd $root

    # Run the bench once at the typical corner, unless its last run is to be reused
    # signoff sim exits non-zero when a row misses, and the deck it leaves is still good.
    if {!$reuse} {
        puts stderr "convergence: signoff sim $bench at tt"
        catch {exec signoff sim $config $bench --corner tt --samples 0 >@stderr 2>@stderr}
    }
    set folder [file join $root build signoff correlator.sim.$bench spec $bench tt]
    set source [file join $folder run.sp]
    if {![file exists $source]} {
        set source [file join $folder $bench.sp]
    }
    if {![file exists $source]} {
        error "no deck in $folder"
    }

    # Run the three variants side by side
    set folders [dict create]
    foreach name {set tighter halfstep} {
        dict set folders $name [start_variant $bench $source $name]
    }
    set results [dict create]
    set failed 0
    foreach name {set tighter halfstep} {
        if {[catch {finish_variant $bench $post $name [dict get $folders $name]} found]} {
            puts "convergence: $bench $name run failed: $found"
            set failed 1
        } else {
            dict set results $name $found
        }
    }
    if {$failed} {
        exit 1
    }
    lassign [judge $results $margins] worst rows
    puts [format "%-16s %12s %12s %12s %10s %10s  %s" figure set "reltol/10" "cap/2" move margin result]
    foreach row $rows {
        lassign $row figure base tighter half move margin verdict
        puts [format "%-16s %12.6g %12.6g %12.6g %10.3g %10.3g  %s" $figure $base $tighter $half $move $margin $verdict]
    }
    puts "convergence: $bench $worst"
    if {$worst ne "ok"} {
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {convergence::main $argv} message]} {
        puts stderr "convergence: $message"
        exit 1
    }
}
