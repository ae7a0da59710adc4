#!/usr/bin/env tclsh
# Correlator measurements

namespace eval measure {
    variable tick 250e-9
    variable productionTicks 4000
    variable activeTicks 16
    # One full-scale bin: 8 channels at 1 uA through 8 set bits, each copy IIN/8
    variable fullScaleAmps 1e-6
    variable lineStages 16
}

# Whole text of a file
proc measure::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Numbered lines of a data file, without blanks and comments
proc measure::data_lines {path} {
    set lines {}
    set lineNumber 0
    foreach line [split [slurp $path] \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $lineNumber $line
        }
    }
    return $lines
}

# Accept only finite numbers
proc measure::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value)) < 1e300}} result]} {
        return 0
    }
    return $result
}

# Read "key value" lines into a dict
proc measure::read_pairs {path} {
    set result [dict create]
    foreach {lineNumber line} [data_lines $path] {
        if {[llength $line] != 2} {
            error "$path:$lineNumber: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {![finite $value]} {
            error "$path:$lineNumber: '$value' is not a number"
        }
        if {[dict exists $result $key]} {
            error "$path:$lineNumber: '$key' given twice"
        }
        dict set result $key $value
    }
    return $result
}

# Read rows of numbers with a fixed column count
proc measure::read_rows {path columns} {
    set rows {}
    foreach {lineNumber line} [data_lines $path] {
        if {[llength $line] != $columns} {
            error "$path:$lineNumber: expected $columns numbers, got '$line'"
        }
        foreach value $line {
            if {![finite $value]} {
                error "$path:$lineNumber: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

proc measure::require {values keys} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "missing '$key'"
        }
    }
}

# Charge-transfer efficiency per stage, the lower of the two packet sizes
proc measure::cte {values} {
    require $values {small_base small_far small_near large_base large_far large_near stages}
    set stages [dict get $values stages]
    if {$stages < 1 || $stages != int($stages)} {
        error "stages must be a positive whole number"
    }
    set worst {}
    foreach size {small large} {
        set base [dict get $values ${size}_base]
        set far [expr {[dict get $values ${size}_far] - $base}]
        set near [expr {[dict get $values ${size}_near] - $base}]
        if {$near == 0.0} {
            error "$size increment did not reach the output"
        }
        set ratio [expr {$far / $near}]
        if {$ratio <= 0.0} {
            error "$size increment changed sign along the line"
        }
        set efficiency [expr {100.0 * pow($ratio, 1.0 / $stages)}]
        dict set worst $size $efficiency
    }
    set low [expr {min([dict get $worst small], [dict get $worst large])}]
    return [list cte_pct $low cte_small_pct [dict get $worst small] cte_large_pct [dict get $worst large]]
}

# Bucket headroom to the nearer rail, from the extremes over every bucket
proc measure::headroom {values} {
    require $values {bucket_min bucket_max supply}
    set low [dict get $values bucket_min]
    set high [dict get $values bucket_max]
    set supply [dict get $values supply]
    if {$supply <= 0.0} {
        error "supply must be positive"
    }
    if {$low > $high} {
        error "bucket minimum above its maximum"
    }
    set above [expr {$supply - $high}]
    return [list bucket_headroom_v [expr {min($low, $above)}] headroom_low_v $low headroom_high_v $above]
}

# Average power at the production bin rate from one test bin, with the logic estimate added
proc measure::power {values} {
    variable tick
    variable productionTicks
    variable activeTicks
    require $values {bin_energy_j hold_power_w logic_testbin_w logic_hold_w}
    set energy [dict get $values bin_energy_j]
    set hold [dict get $values hold_power_w]
    if {$energy <= 0.0 || $hold <= 0.0} {
        error "bin energy and hold power must be positive"
    }
    set logicActive [dict get $values logic_testbin_w]
    set logicHold [dict get $values logic_hold_w]
    if {$logicActive <= 0.0 || $logicHold <= 0.0} {
        error "the logic estimate must be positive"
    }
    set activeTime [expr {$activeTicks * $tick}]
    set heldTime [expr {($productionTicks - $activeTicks) * $tick}]
    set binTime [expr {$productionTicks * $tick}]
    set energy [expr {$energy + $logicActive * $activeTime}]
    set hold [expr {$hold + $logicHold}]
    set average [expr {($energy + $hold * $heldTime) / $binTime}]
    set logic [expr {($logicActive * $activeTime + $logicHold * $heldTime) / $binTime}]
    return [list avg_uw [expr {$average * 1e6}] testbin_uw [expr {$energy / $activeTime * 1e6}] \
        hold_uw [expr {$hold * 1e6}] logic_est_uw [expr {$logic * 1e6}]]
}

# Full scale over the largest zero-input residual plus the rms noise
proc measure::dynamic_range {full zeros noise} {
    if {[llength $zeros] == 0} {
        error "no zero-input bins"
    }
    if {$full <= 0.0} {
        error "full-scale output is not positive"
    }
    if {$noise < 0.0} {
        error "noise is negative"
    }
    set residual 0.0
    foreach value $zeros {
        set residual [expr {max($residual, abs($value))}]
    }
    set floor [expr {$residual + $noise}]
    if {$floor == 0.0} {
        error "residual and noise are both zero"
    }
    return [list dr_db [expr {20.0 * log10($full / $floor)}] residual_mv [expr {$residual * 1e3}] \
        noise_mv [expr {$noise * 1e3}] fs_mv [expr {$full * 1e3}]]
}

# Widest minus narrowest pulse from rows of (pulse, width)
proc measure::pulse_spread {rows} {
    if {[llength $rows] < 2} {
        error "need at least two pulses"
    }
    set widths {}
    foreach row $rows {
        lassign $row pulse width
        if {$width <= 0.0} {
            error "pulse [expr {int($pulse)}] has no width"
        }
        lappend widths $width
    }
    set narrowest [tcl::mathfunc::min {*}$widths]
    set widest [tcl::mathfunc::max {*}$widths]
    return [list spread_ns [expr {($widest - $narrowest) * 1e9}] min_ns [expr {$narrowest * 1e9}] \
        max_ns [expr {$widest * 1e9}]]
}

# VALID low before the first judged bin and high from it on
proc measure::check_valid {case rows} {
    set first [dict get $case valid_from]
    set seen 0
    foreach row $rows {
        lassign $row bin output flag
        set bin [expr {int($bin)}]
        if {$bin == $first - 1} {
            incr seen
            if {$flag > 0.5} {
                error "VALID high at the end of bin $bin"
            }
        } elseif {$bin >= $first && $flag < 0.5} {
            error "VALID low at the end of bin $bin"
        }
    }
    if {!$seen} {
        error "no output for bin [expr {$first - 1}]"
    }
}

# Outputs of the zero bins, whose ideal differenced output must be zero
proc measure::zero_outputs {case rows} {
    if {![dict exists $case zero_bins] || [llength [dict get $case zero_bins]] == 0} {
        error "case lacks 'zero_bins'"
    }
    set ideal [ideal_outputs [dict get $case template] [dict get $case inputs] [dict get $case bins]]
    set outputs [dict create]
    foreach row $rows {
        dict set outputs [expr {int([lindex $row 0])}] [lindex $row 1]
    }
    set zeros {}
    foreach bin [dict get $case zero_bins] {
        if {![dict exists $ideal $bin] || abs([dict get $ideal $bin]) > 1e-12} {
            error "bin $bin is not a zero bin of the case"
        }
        if {![dict exists $outputs $bin]} {
            error "no output for bin $bin"
        }
        lappend zeros [dict get $outputs $bin]
    }
    return $zeros
}

# Best straight line through (x, y) points
proc measure::fit_line {points} {
    set count [llength $points]
    if {$count < 3} {
        error "need at least three points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0.0} {
        error "points share one input level"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $offset]
}

# Nonlinearity of output against input level, in percent of full scale
proc measure::nonlinearity {rows} {
    variable fullScaleAmps
    lassign [fit_line $rows] slope offset
    set fullScale [expr {$slope * $fullScaleAmps}]
    if {$fullScale <= 0.0} {
        error "output falls with input"
    }
    set worst 0.0
    foreach row $rows {
        lassign $row level output
        set deviation [expr {abs($output - ($offset + $slope * $level))}]
        set worst [expr {max($worst, $deviation)}]
    }
    return [list nonlin_pct [expr {100.0 * $worst / $fullScale}] fs_mv [expr {$fullScale * 1e3}]]
}

# Gain of the smallest step above the floor against that of the largest, in percent
proc measure::low_gain {rows floor} {
    set steps {}
    foreach row $rows {
        lassign $row level output
        if {$level > $floor} {
            lappend steps [list [expr {$level - $floor}] $output]
        }
    }
    if {[llength $steps] < 2} {
        error "need at least two levels above the floor"
    }
    set sorted [lsort -real -index 0 $steps]
    lassign [lindex $sorted 0] lowStep lowOutput
    lassign [lindex $sorted end] highStep highOutput
    if {$highOutput <= 0.0} {
        error "the highest level gives no positive output"
    }
    return [list gain_low_pct [expr {100.0 * ($lowOutput / $lowStep) / ($highOutput / $highStep)}] \
        low_step_na [expr {$lowStep * 1e9}]]
}

# Pair each staircase level with half its rise and fall at the output
proc measure::staircase_points {events rows} {
    set outputs [dict create]
    foreach row $rows {
        dict set outputs [expr {int([lindex $row 0])}] [lindex $row 1]
    }
    set points {}
    dict for {bin levels} $events {
        set next [expr {$bin + 1}]
        foreach needed [list $bin $next] {
            if {![dict exists $outputs $needed]} {
                error "no output for bin $needed"
            }
        }
        set step [expr {([dict get $outputs $bin] - [dict get $outputs $next]) / 2.0}]
        lappend points [list [lindex $levels 0] $step]
    }
    return $points
}

# Split the staircase events into the pass before the load and the pass under it
# A loaded event must wait until the packet before it has collected the load in every column, and
# an unloaded event must end before the load starts.
proc measure::staircase_passes {case} {
    variable lineStages
    foreach key {events load_from} {
        if {![dict exists $case $key]} {
            error "case lacks '$key'"
        }
    }
    set loadFrom [dict get $case load_from]
    set passes [dict create unloaded {} loaded {}]
    dict for {bin levels} [dict get $case events] {
        if {$bin + 1 < $loadFrom} {
            dict lappend passes unloaded $bin $levels
        } elseif {$bin >= $loadFrom + $lineStages} {
            dict lappend passes loaded $bin $levels
        } else {
            error "bin $bin falls while the load fills the line"
        }
    }
    return $passes
}

# Nonlinearity and smallest-step gain of each pass, with the worse of the two passes
# The worse smallest-step gain is the one farther from 100 %, on either side.
proc measure::staircase {case rows} {
    set passes [staircase_passes $case]
    set figures [dict create]
    foreach pass {unloaded loaded} {
        if {[dict size [dict get $passes $pass]] == 0} {
            error "the case has no $pass pass"
        }
        set points [staircase_points [dict get $passes $pass] $rows]
        set linearity [nonlinearity $points]
        set low [low_gain $points [dict get $case floor]]
        dict set figures nonlin_${pass}_pct [dict get $linearity nonlin_pct]
        dict set figures gain_low_${pass}_pct [dict get $low gain_low_pct]
        dict set figures fs_${pass}_mv [dict get $linearity fs_mv]
        dict set figures low_step_na [dict get $low low_step_na]
    }
    set nonlin [expr {max([dict get $figures nonlin_unloaded_pct], [dict get $figures nonlin_loaded_pct])}]
    set gainLow [dict get $figures gain_low_unloaded_pct]
    set loadedGain [dict get $figures gain_low_loaded_pct]
    if {abs($loadedGain - 100.0) > abs($gainLow - 100.0)} {
        set gainLow $loadedGain
    }
    return [list nonlin_pct $nonlin gain_low_pct $gainLow {*}$figures]
}

# Ideal differenced correlation, in full-scale bins
proc measure::ideal_outputs {template inputs bins} {
    variable fullScaleAmps
    set columns [string length [lindex $template 0]]
    set correlation {}
    for {set packet 0} {$packet < $bins} {incr packet} {
        set sum 0.0
        for {set column 0} {$column < $columns} {incr column} {
            set bin [expr {$packet + $column}]
            for {set channel 0} {$channel < [llength $template]} {incr channel} {
                if {[string index [lindex $template $channel] $column] eq "1"} {
                    set sum [expr {$sum + [input_at $inputs $bin $channel] / 8.0}]
                }
            }
        }
        lappend correlation [expr {$sum / $fullScaleAmps}]
    }
    set outputs [dict create]
    for {set bin $columns} {$bin < $bins} {incr bin} {
        set newer [lindex $correlation [expr {$bin - $columns + 1}]]
        set older [lindex $correlation [expr {$bin - $columns}]]
        dict set outputs $bin [expr {$newer - $older}]
    }
    return $outputs
}

proc measure::input_at {inputs bin channel} {
    set schedule [lindex $inputs $channel]
    if {$bin < [llength $schedule]} {
        return [lindex $schedule $bin]
    }
    return [lindex $schedule end]
}

# Largest output error after one gain fit, in percent of full scale
proc measure::function_error {case rows} {
    foreach key {template inputs bins} {
        if {![dict exists $case $key]} {
            error "case lacks '$key'"
        }
    }
    set ideal [ideal_outputs [dict get $case template] [dict get $case inputs] [dict get $case bins]]
    if {[dict exists $case valid_from]} {
        set seen {}
        foreach row $rows {
            lappend seen [expr {int([lindex $row 0])}]
        }
        for {set bin [dict get $case valid_from]} {$bin < [dict get $case bins]} {incr bin} {
            if {$bin ni $seen} {
                error "no output for bin $bin"
            }
        }
    }
    set pairs {}
    foreach row $rows {
        lassign $row bin output
        set bin [expr {int($bin)}]
        if {![dict exists $ideal $bin]} {
            error "bin $bin has no ideal output"
        }
        lappend pairs [list [dict get $ideal $bin] $output]
    }
    set sxy 0.0; set sxx 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    if {$sxx == 0.0} {
        error "the ideal outputs are all zero"
    }
    set gain [expr {$sxy / $sxx}]
    if {$gain <= 0.0} {
        error "fitted gain is not positive"
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair x y
        set worst [expr {max($worst, abs($y - $gain * $x))}]
    }
    return [list error_pct [expr {100.0 * $worst / $gain}] fs_mv [expr {$gain * 1e3}]]
}

# Expand a case's floor and events into one current list a channel
proc measure::expand_case {case} {
    foreach key {template bins floor events} {
        if {![dict exists $case $key]} {
            error "case lacks '$key'"
        }
    }
    set channels [llength [dict get $case template]]
    set bins [dict get $case bins]
    set inputs {}
    for {set channel 0} {$channel < $channels} {incr channel} {
        set schedule [lrepeat $bins [dict get $case floor]]
        dict for {bin levels} [dict get $case events] {
            if {[llength $levels] != $channels} {
                error "bin $bin gives [llength $levels] levels for $channels channels"
            }
            lset schedule $bin [lindex $levels $channel]
        }
        lappend inputs $schedule
    }
    set expanded [dict create template [dict get $case template] bins $bins inputs $inputs]
    foreach key {valid_from zero_bins load_from load_level write_edge} {
        if {[dict exists $case $key]} {
            dict set expanded $key [dict get $case $key]
        }
    }
    return $expanded
}

proc measure::read_case {path} {
    set text [slurp $path]
    set clean {}
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] ne "#"} {
            append clean $line \n
        }
    }
    if {[catch {dict size $clean}]} {
        error "$path is not a dict"
    }
    return $clean
}

# Mean, sigma and extremes of a list of figures
proc measure::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "need at least two values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list count $count mean $mean sigma $sigma min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]]
}

# Collect one figure from every sample run under a folder
proc measure::sample_figures {folder name} {
    set found {}
    set failed {}
    foreach log [lsort -dictionary [glob -nocomplain -directory $folder */run.log]] {
        set sample [file tail [file dirname $log]]
        set text [slurp $log]
        if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
            lappend found $sample $value
        } else {
            lappend failed $sample
        }
    }
    if {[llength $found] == 0} {
        error "no run under $folder printed $name"
    }
    return [list $found $failed]
}

# Largest departure of the early bins from the mean of the steady bins, in mV
proc measure::startup {rows early steady} {
    set outputs [dict create]
    foreach row $rows {
        dict set outputs [expr {int([lindex $row 0])}] [lindex $row 1]
    }
    foreach bin [concat $early $steady] {
        if {![dict exists $outputs $bin]} {
            error "no output for bin $bin"
        }
    }
    if {[llength $early] == 0 || [llength $steady] == 0} {
        error "need early and steady bins"
    }
    set sum 0.0
    foreach bin $steady {
        set sum [expr {$sum + [dict get $outputs $bin]}]
    }
    set level [expr {$sum / [llength $steady]}]
    set departure 0.0
    set largest 0.0
    foreach bin $early {
        set output [dict get $outputs $bin]
        set departure [expr {max($departure, abs($output - $level))}]
        set largest [expr {max($largest, abs($output))}]
    }
    return [list startup_mv [expr {$departure * 1e3}] first_valid_mv [expr {$largest * 1e3}] \
        steady_mv [expr {$level * 1e3}]]
}

# Error of the bins after a large output against the same bins after a zero output
proc measure::ref_settling {values} {
    require $values {out_large_1 out_zero_1 out_large_2 out_zero_2 out_large_3 out_zero_3 ref_step ref_peak}
    set large [expr {[dict get $values out_large_1] - [dict get $values out_zero_1]}]
    if {$large < 0.8 || $large > 1.2} {
        error "the large bin's output is $large V, not about +1 V"
    }
    set held [expr {[dict get $values out_large_2] - [dict get $values out_zero_2]}]
    set next [expr {[dict get $values out_large_3] - [dict get $values out_zero_3]}]
    set worst [expr {max(abs($held), abs($next))}]
    return [list error_mv [expr {$worst * 1e3}] held_error_mv [expr {$held * 1e3}] \
        next_error_mv [expr {$next * 1e3}] ref_step_mv [expr {abs([dict get $values ref_step]) * 1e3}] \
        ref_peak_mv [expr {abs([dict get $values ref_peak]) * 1e3}] large_out_v $large]
}

proc measure::report {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Run one measurement on the files a bench left in its run folder
proc measure::main {argv} {
    if {[llength $argv] < 1} {
        error "usage: measure.tcl cte|power|ref_settling|staircase|offsets \[folder\]"
    }
    set kind [lindex $argv 0]
    if {[llength $argv] > 1} {
        set folder [lindex $argv 1]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder given and SIGNOFF_DIR is unset"
    }
    switch -- $kind {
        cte {
            set values [read_pairs [file join $folder cte.dat]]
            report [cte $values]
            report [headroom $values]
        }
        power {
            source [file join [file dirname [info script]] logic_power.tcl]
            set values [read_pairs [file join $folder power.dat]]
            set logic [logic_power::estimate [file join $folder logic]]
            dict set values logic_testbin_w [dict get $logic testbin_w]
            dict set values logic_hold_w [dict get $logic hold_w]
            report [power $values]
        }
        ref_settling {
            report [ref_settling [read_pairs [file join $folder ref_settling.dat]]]
        }
        staircase {
            set case [read_case [file join [file dirname [info script]] .. tests cases staircase.case]]
            report [staircase $case [read_rows [file join $folder staircase.dat] 2]]
        }
        offsets {
            lassign [sample_figures $folder zero_out_mv] found failed
            foreach {sample value} $found {
                puts [format "%-16s zero_out_mv = %.4f" $sample $value]
            }
            foreach sample $failed {
                puts [format "%-16s no result (the run failed)" $sample]
            }
            set values {}
            foreach {sample value} $found {
                lappend values $value
            }
            report [spread $values]
        }
        default {
            error "unknown measurement '$kind'"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
