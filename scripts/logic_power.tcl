#!/usr/bin/env tclsh
# Sequencer logic power estimate

if {[info commands measure::slurp] eq ""} {
    source [file join [file dirname [info script]] measure.tcl]
}

namespace eval logic_power {
    variable tick 250e-9
    variable productionTicks 4000
    variable activeTicks 16
    variable top sequencer
    variable clock clk
    # Input transition for the internal-power tables, in seconds
    variable inputTransition 50e-12
    # Each sequencer output drives a level shifter's input, about 3 um2 of thick gate oxide
    variable portLoad 15e-15
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Typical-corner Liberty file of the kit's core cells
proc logic_power::default_liberty {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is unset"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib
}

# Engineering number with an SI prefix, such as 1pW or 1ns
proc logic_power::unit_scale {text} {
    if {![regexp {^"?\s*([0-9.eE+-]+)\s*([a-zA-Z]*?)([a-zA-Z])"?$} [string trim $text] -> number prefix base]} {
        error "unit '$text' is not a number and a unit"
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    if {![dict exists $prefixes $prefix]} {
        error "unit '$text' has an unknown prefix"
    }
    expr {$number * [dict get $prefixes $prefix]}
}

# Cell counts from a yosys stat report
proc logic_power::read_cell_counts {text} {
    set counts [dict create]
    set total {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\d+)\s+\d[0-9.eE+-]*\s+cells\s*$} $line -> number]} {
            set total $number
        } elseif {[regexp {^\s*(\d+)\s+\d[0-9.eE+-]*\s+([A-Za-z_]\w*)\s*$} $line -> number cell]} {
            dict incr counts $cell $number
        }
    }
    if {$total eq "" || [dict size $counts] == 0} {
        error "the yosys report lists no cells"
    }
    set sum [tcl::mathop::+ {*}[dict values $counts]]
    if {$sum != $total} {
        error "the yosys report lists $sum cells by type but $total in all"
    }
    return $counts
}

# Instances, nets and ports of a flat structural netlist
proc logic_power::read_netlist {text} {
    regsub -all {/\*.*?\*/} $text {} text
    set outputs {}
    foreach {- names} [regexp -all -inline {\moutput\s+([^;]+);} $text] {
        foreach name [split $names ,] {
            lappend outputs [lindex [string trim $name] end]
        }
    }
    set aliases [dict create]
    foreach {- left right} [regexp -all -inline {\massign\s+(\S+)\s*=\s*(\S+)\s*;} $text] {
        dict set aliases $left $right
    }
    set outputs [lmap name $outputs {
        while {[dict exists $aliases $name]} {
            set name [dict get $aliases $name]
        }
        set name
    }]
    set instances {}
    set keywords {module input output wire reg assign endmodule}
    foreach {- type name body} [regexp -all -inline {\m([A-Za-z_]\w*)\s+(\S+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)+)\s*\);} $text] {
        if {$type in $keywords} {
            continue
        }
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            while {[dict exists $aliases $net]} {
                set net [dict get $aliases $net]
            }
            dict set pins $pin $net
        }
        lappend instances [list $type $name $pins]
    }
    if {[llength $instances] == 0} {
        error "the netlist holds no cell instances"
    }
    return [dict create instances $instances outputs $outputs aliases $aliases]
}

# Numbers of a complex attribute, one list for each quoted string
proc logic_power::attribute_values {arguments} {
    set strings [regexp -all -inline {"[^"]*"} $arguments]
    if {[llength $strings] == 0} {
        set strings [list $arguments]
    }
    lmap item $strings {
        lmap value [split [string trim $item \"] ,] {
            set value [string trim $value]
            if {$value eq ""} continue
            set value
        }
    }
}

# Units, wire loads, power templates and the named cells of a Liberty file
proc logic_power::read_liberty {text cells} {
    regsub -all {/\*.*?\*/} $text {} text
    set text [string map [list "\\\r\n" " " "\\\n" " "] $text]
    set library [dict create units {} wireLoads {} templates {} cells {}]
    set stack {}
    set skipDepth 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        # Count braces only inside cells that the design does not use
        if {$skipDepth > 0} {
            incr skipDepth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
            continue
        }

        # Open a group
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $line -> group name]} {
            set name [string trim $name " \""]
            set path [join [concat [lmap entry $stack {lindex $entry 0}] $group] /]
            if {$path eq "library/cell" && $name ni $cells} {
                set skipDepth 1
                continue
            }
            lappend stack [list $group $name]
            switch -glob -- $path {
                library/cell {
                    dict set library cells $name [dict create leakage {} pins {}]
                }
                library/cell/pin {
                    dict set library cells [lindex $stack end-1 1] pins $name \
                        [dict create direction {} capacitance 0.0 internal {}]
                }
                library/cell/pin/internal_power {
                    set power [dict create]
                }
                library/cell/pin/internal_power/*_power {
                    set table [dict create template $name]
                }
            }
            continue
        }

        # Close a group
        if {$line eq "\}"} {
            if {[llength $stack] == 0} {
                error "line $lineNumber of the Liberty file closes no group"
            }
            switch -glob -- [join [lmap entry $stack {lindex $entry 0}] /] {
                library/cell/pin/internal_power/rise_power {
                    dict set power rise $table
                }
                library/cell/pin/internal_power/fall_power {
                    dict set power fall $table
                }
                library/cell/pin/internal_power {
                    set cell [lindex $stack end-2 1]
                    set pin [lindex $stack end-1 1]
                    set groups [dict get $library cells $cell pins $pin internal]
                    dict set library cells $cell pins $pin internal [linsert $groups end $power]
                }
            }
            set stack [lrange $stack 0 end-1]
            continue
        }

        # Take a simple attribute
        if {[regexp {^(\w+)\s*:\s*(.*?)\s*;$} $line -> key value]} {
            set value [string trim $value \"]
            set owner [lindex $stack end 1]
            switch -glob -- [join [concat [lmap entry $stack {lindex $entry 0}] $key] /] {
                library/leakage_power_unit - library/time_unit - library/voltage_unit -
                library/nom_voltage - library/default_wire_load {
                    dict set library units $key $value
                }
                library/wire_load/capacitance - library/wire_load/slope {
                    dict set library wireLoads $owner $key $value
                }
                library/power_lut_template/variable_* {
                    dict set library templates $owner $key $value
                }
                library/cell/cell_leakage_power {
                    dict set library cells $owner leakage $value
                }
                library/cell/pin/direction - library/cell/pin/capacitance {
                    dict set library cells [lindex $stack end-1 1] pins $owner $key $value
                }
                library/cell/pin/internal_power/related_pin {
                    dict set power related $value
                }
            }
            continue
        }

        # Take a complex attribute
        if {[regexp {^(\w+)\s*\((.*)\)\s*;$} $line -> key arguments]} {
            set values [attribute_values $arguments]
            set owner [lindex $stack end 1]
            switch -glob -- [join [concat [lmap entry $stack {lindex $entry 0}] $key] /] {
                library/capacitive_load_unit {
                    dict set library units capacitive_load_unit [lindex $values 0]
                }
                library/wire_load/fanout_length {
                    dict set library wireLoads $owner fanout [concat \
                        [expr {[dict exists $library wireLoads $owner fanout] ? [dict get $library wireLoads $owner fanout] : {}}] \
                        [lindex $values 0]]
                }
                library/power_lut_template/index_* {
                    dict set library templates $owner $key [lindex $values 0]
                }
                library/cell/pin/internal_power/*_power/index_* {
                    dict set table $key [lindex $values 0]
                }
                library/cell/pin/internal_power/*_power/values {
                    dict set table values $values
                }
            }
            continue
        }

        error "line $lineNumber of the Liberty file cannot be read: $line"
    }
    if {[llength $stack] != 0 || $skipDepth != 0} {
        error "the Liberty file ends inside a group"
    }
    foreach key {leakage_power_unit time_unit voltage_unit nom_voltage capacitive_load_unit} {
        if {![dict exists $library units $key]} {
            error "the Liberty file gives no $key"
        }
    }
    foreach cell $cells {
        if {![dict exists $library cells $cell]} {
            error "cell $cell is not in the Liberty file"
        }
        if {[dict get $library cells $cell leakage] eq ""} {
            error "cell $cell has no cell_leakage_power"
        }
    }
    return $library
}

# Farads, joules, watts and seconds of the library's units, and its supply in volts
proc logic_power::library_scales {library} {
    lassign [dict get $library units capacitive_load_unit] number unit
    set farads [expr {$number * [unit_scale 1$unit]}]
    set voltUnit [unit_scale [dict get $library units voltage_unit]]
    set volts [expr {[dict get $library units nom_voltage] * $voltUnit}]
    return [dict create farads $farads joules [expr {$farads * $voltUnit * $voltUnit}] volts $volts \
        watts [unit_scale [dict get $library units leakage_power_unit]] \
        seconds [unit_scale [dict get $library units time_unit]]]
}

# Linear interpolation on one axis, extended past its ends
proc logic_power::interpolate {axis values point} {
    set count [llength $axis]
    if {$count != [llength $values]} {
        error "a table has [llength $values] values on an axis of $count"
    }
    if {$count == 1} {
        return [lindex $values 0]
    }
    set i 0
    while {$i < $count - 2 && $point > [lindex $axis $i+1]} {
        incr i
    }
    set x0 [lindex $axis $i]
    set x1 [lindex $axis $i+1]
    set y0 [lindex $values $i]
    set y1 [lindex $values $i+1]
    expr {$y0 + ($y1 - $y0) * ($point - $x0) / double($x1 - $x0)}
}

# Energy of one table entry at an input transition and an output load, in library units
proc logic_power::table_value {library table transition load} {
    set values [dict get $table values]
    set template [dict get $table template]
    if {$template eq "scalar"} {
        return [lindex $values 0 0]
    }
    if {![dict exists $library templates $template]} {
        error "power table template $template is not defined"
    }
    set variables {}
    foreach n {1 2} {
        if {[dict exists $library templates $template variable_$n]} {
            lappend variables [dict get $library templates $template variable_$n]
        }
    }
    set points {}
    set axes {}
    set n 0
    foreach variable $variables {
        incr n
        switch -- $variable {
            input_transition_time { lappend points $transition }
            total_output_net_capacitance { lappend points $load }
            default { error "power table variable $variable is not handled" }
        }
        if {[dict exists $table index_$n]} {
            lappend axes [dict get $table index_$n]
        } else {
            lappend axes [join [dict get $library templates $template index_$n]]
        }
    }
    if {[llength $variables] == 1} {
        return [interpolate [lindex $axes 0] [join $values] [lindex $points 0]]
    }
    set column {}
    foreach row $values {
        lappend column [interpolate [lindex $axes 1] $row [lindex $points 1]]
    }
    interpolate [lindex $axes 0] $column [lindex $points 0]
}

# Weight of an internal-power group, the activity of its related pin where one is given
proc logic_power::group_weight {group weights} {
    if {[dict exists $group related] && [dict exists $weights [dict get $group related]]} {
        return [dict get $weights [dict get $group related]]
    }
    return 1.0
}

# Energy of one transition of a pin in joules, the mean of rise and fall over its groups
proc logic_power::pin_energy {library cell pin load {weights {}}} {
    variable inputTransition
    set scales [library_scales $library]
    set transition [expr {$inputTransition / [dict get $scales seconds]}]
    set loadUnits [expr {$load / [dict get $scales farads]}]
    set groups [dict get $library cells $cell pins $pin internal]
    if {[llength $groups] == 0} {
        return 0.0
    }
    set total 0.0
    foreach group $groups {
        set total [expr {$total + [group_weight $group $weights]}]
    }

    # Weigh the groups alike when no related pin moved
    if {$total == 0.0} {
        set weights {}
        set total [llength $groups]
    }

    set sum 0.0
    foreach group $groups {
        set energy 0.0
        foreach edge {rise fall} {
            if {[dict exists $group $edge]} {
                set energy [expr {$energy + [table_value $library [dict get $group $edge] $transition $loadUnits]}]
            }
        }
        set sum [expr {$sum + [group_weight $group $weights] * $energy / 2.0}]
    }
    expr {$sum / $total * [dict get $scales joules]}
}

# Wire capacitance of a net from the default wire-load model
proc logic_power::wire_capacitance {library fanout} {
    if {$fanout == 0 || ![dict exists $library units default_wire_load]} {
        return 0.0
    }
    set name [dict get $library units default_wire_load]
    if {![dict exists $library wireLoads $name fanout]} {
        error "wire-load model $name is not defined"
    }
    set model [dict get $library wireLoads $name]
    set fanouts {}
    set lengths {}
    foreach {count length} [dict get $model fanout] {
        lappend fanouts $count
        lappend lengths $length
    }
    if {$fanout > [lindex $fanouts end]} {
        set length [expr {[lindex $lengths end] + [dict get $model slope] * ($fanout - [lindex $fanouts end])}]
    } else {
        set length [interpolate $fanouts $lengths $fanout]
    }
    expr {$length * [dict get $model capacitance] * [dict get [library_scales $library] farads]}
}

# Drivers, loads and capacitance of every net
proc logic_power::net_loads {library netlist} {
    variable portLoad
    set farads [dict get [library_scales $library] farads]
    set nets [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance type name pins
        dict for {pin net} $pins {
            if {[regexp {^\d*'[bhd]} $net]} {
                continue
            }
            if {![dict exists $library cells $type pins $pin]} {
                error "pin $pin of $type is not in the Liberty file"
            }
            if {[dict exists $nets $net]} {
                set record [dict get $nets $net]
            } else {
                set record [dict create drivers {} loads {} capacitance 0.0]
            }
            if {[dict get $library cells $type pins $pin direction] eq "output"} {
                dict lappend record drivers [list $type $pin]
            } else {
                dict lappend record loads [list $type $pin]
                dict set record capacitance [expr {[dict get $record capacitance] \
                    + [dict get $library cells $type pins $pin capacitance] * $farads}]
            }
            dict set nets $net $record
        }
    }
    dict for {net record} $nets {
        set total [expr {[dict get $record capacitance] + [wire_capacitance $library [llength [dict get $record loads]]]}]
        if {$net in [dict get $netlist outputs]} {
            set total [expr {$total + $portLoad}]
        }
        dict set nets $net capacitance $total
    }
    return $nets
}

# Toggle counts of the named nets inside time windows of a VCD file
proc logic_power::read_toggles {text nets windows} {
    set ids [dict create]
    set header 1
    set time 0
    set counts [dict create]
    set last [dict create]
    dict for {window span} $windows {
        dict set counts $window [dict create]
    }
    foreach line [split $text \n] {
        if {$header} {
            if {[regexp {^\$var\s+\w+\s+1\s+(\S+)\s+\\?(\S+)\s+\$end} $line -> id name] && $name in $nets} {
                dict lappend ids $id $name
            } elseif {[string match {$enddefinitions*} $line]} {
                set header 0
            }
            continue
        }
        set first [string index $line 0]
        if {$first eq "#"} {
            set time [string range $line 1 end]
            continue
        }
        if {$first ni {0 1 x z}} {
            continue
        }
        set id [string range $line 1 end]
        if {![dict exists $ids $id]} {
            continue
        }
        set previous [expr {[dict exists $last $id] ? [dict get $last $id] : "x"}]
        dict set last $id $first
        if {$previous ni {0 1} || $first ni {0 1} || $previous eq $first} {
            continue
        }
        dict for {window span} $windows {
            lassign $span start stop
            if {$time >= $start && $time < $stop} {
                foreach name [dict get $ids $id] {
                    dict update counts $window windowCounts {
                        dict incr windowCounts $name
                    }
                }
            }
        }
    }
    if {$header} {
        error "the VCD file has no definitions"
    }
    return $counts
}

# Switching energy of one window in joules
proc logic_power::window_energy {library netlist nets toggles} {
    set volts [dict get [library_scales $library] volts]
    set energy 0.0

    # Charge and discharge every net
    dict for {net count} $toggles {
        if {[dict exists $nets $net]} {
            set energy [expr {$energy + $count * 0.5 * [dict get $nets $net capacitance] * $volts * $volts}]
        }
    }

    # Add each pin's internal energy
    foreach instance [dict get $netlist instances] {
        lassign $instance type name pins
        set weights [dict create]
        dict for {pin net} $pins {
            dict set weights $pin [expr {[dict exists $toggles $net] ? [dict get $toggles $net] : 0}]
        }
        dict for {pin net} $pins {
            set count [dict get $weights $pin]
            if {$count == 0} {
                continue
            }
            if {[dict get $library cells $type pins $pin direction] eq "output"} {
                set perToggle [pin_energy $library $type $pin [dict get $nets $net capacitance] $weights]
            } else {
                set perToggle [pin_energy $library $type $pin 0.0]
            }
            set energy [expr {$energy + $count * $perToggle}]
        }
    }
    return $energy
}

# Leakage of every instance in watts
proc logic_power::leakage {library netlist} {
    set watts [dict get [library_scales $library] watts]
    set sum 0.0
    foreach instance [dict get $netlist instances] {
        set sum [expr {$sum + [dict get $library cells [lindex $instance 0] leakage] * $watts}]
    }
    return $sum
}

# Test-bin and held-state power of the logic from its netlist, Liberty and activity
proc logic_power::power {library netlist toggles windows} {
    variable tick
    variable clock
    set nets [net_loads $library $netlist]
    set leakage [leakage $library $netlist]
    set result [dict create leakage_w $leakage]
    foreach {window key} {test_bin testbin_w hold hold_w} {
        if {![dict exists $windows $window]} {
            error "no $window window in the activity"
        }
        lassign [dict get $windows $window] start stop
        set seconds [expr {($stop - $start) * 1e-12}]
        set ticks [expr {round($seconds / $tick)}]
        set counts [dict get $toggles $window]
        set clockToggles [expr {[dict exists $counts $clock] ? [dict get $counts $clock] : 0}]
        if {$clockToggles != 2 * $ticks} {
            error "the clock toggled $clockToggles times in the $ticks ticks of the $window window"
        }
        set energy [window_energy $library $netlist $nets $counts]
        dict set result $key [expr {$energy / $seconds + $leakage}]
        dict set result ${window}_ticks $ticks
    }
    return $result
}

# Windows printed by the activity bench
proc logic_power::read_windows {text} {
    set windows [dict create]
    foreach {- name start stop} [regexp -all -inline -line {^window (\w+) (\d+) (\d+)$} $text] {
        dict set windows $name [list $start $stop]
    }
    return $windows
}

# Run a tool and fail with its output
proc logic_power::run {folder args} {
    if {[catch {exec -ignorestderr {*}$args 2>@1} output]} {
        error "[lindex $args 0] failed in $folder: [string range $output 0 2000]"
    }
    return $output
}

# Synthesise the sequencer, simulate it and price its activity
proc logic_power::estimate {folder {liberty {}}} {
    variable top
    variable activeTicks
    variable productionTicks
    variable root
    if {$liberty eq ""} {
        set liberty [default_liberty]
    }
    if {![file readable $liberty]} {
        error "cannot read $liberty"
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        # Map the RTL onto the kit's cells
        puts "logic: synthesising rtl/sequencer.sv onto [file tail $liberty]"
        set script [join [list \
            "read_slang [file join $root rtl sequencer.sv]" \
            "synth -top $top -flatten" \
            "dfflibmap -liberty $liberty" \
            "abc -liberty $liberty" \
            "opt_clean" \
            "splitnets -format _" \
            "opt_clean -purge" \
            "rename -enumerate -pattern net_% w:*" \
            "tee -q -o cells.txt stat -liberty $liberty" \
            "write_verilog -noattr -noexpr netlist.v" \
            "read_liberty -ignore_miss_func $liberty" \
            "hierarchy -top $top" \
            "flatten" \
            "write_verilog -noattr simulation.v"] "; "]
        run $folder yosys -q -p $script
        set counts [read_cell_counts [measure::slurp cells.txt]]
        set netlist [read_netlist [measure::slurp netlist.v]]
        if {[llength [dict get $netlist instances]] != [tcl::mathop::+ {*}[dict values $counts]]} {
            error "the netlist and the yosys report disagree on the cell count"
        }

        # Record the switching of one test bin and one production bin
        puts "logic: simulating [llength [dict get $netlist instances]] cells over a test bin and a production bin"
        run $folder iverilog -o activity.vvp [file join $root scripts logic_power_tb.v] simulation.v
        set windows [read_windows [run $folder vvp -n activity.vvp]]

        # Price the switching and leakage with the typical Liberty data
        puts "logic: reading [file tail $liberty]"
        set library [read_liberty [measure::slurp $liberty] [dict keys $counts]]
        set names [dict keys [net_loads $library $netlist]]
        set toggles [read_toggles [measure::slurp activity.vcd] $names $windows]
        set result [power $library $netlist $toggles $windows]
    } finally {
        cd $here
    }
    if {[dict get $result test_bin_ticks] != $activeTicks || [dict get $result hold_ticks] != $productionTicks - $activeTicks} {
        error "the activity windows span [dict get $result test_bin_ticks] and [dict get $result hold_ticks] ticks"
    }
    return $result
}

# Print the estimate for a work folder
proc logic_power::main {argv} {
    if {[llength $argv] > 2} {
        error "usage: logic_power.tcl \[folder \[liberty\]\]"
    }
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "logic"}]
    set result [estimate $folder {*}[lrange $argv 1 end]]
    foreach {name key} {logic_testbin_uw testbin_w logic_hold_uw hold_w logic_leakage_uw leakage_w} {
        puts [format "%s = %.4g" $name [expr {[dict get $result $key] * 1e6}]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic_power::main $argv} message]} {
        puts stderr "logic_power: $message"
        exit 1
    }
}
