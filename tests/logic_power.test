# Logic power estimate tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts logic_power.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Two inverters in a row, with hand-priced tables
set miniLiberty {library (mini) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.0;
  default_wire_load : "tiny";
  wire_load ("tiny") {
    capacitance : 0.001;
    slope : 2;
    fanout_length (1, 1);
    fanout_length (2, 3);
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  cell (inv) {
    cell_leakage_power : 2;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        rise_power (scalar) {
          values ("0.001");
        }
        fall_power (scalar) {
          values ("0.003");
        }
      }
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.04" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.01, 0.02", \
            "0.03, 0.04" \
          );
        }
      }
    }
  }
  cell (unused) {
    cell_leakage_power : 100;
  }
}
}

set miniNetlist {module top(clk, y);
  input clk;
  output y;
  wire b;
  inv u1 (.A(clk), .Y(b));
  inv u2 (.A(b), .Y(y));
endmodule
}

set miniReport {
=== top ===

        2  1.0   cells
        2  1.0   inv
}

# Reading the yosys report
test counts-known "cell counts come from the stat rows" -body {
    logic_power::read_cell_counts $miniReport
} -result {inv 2}

test counts-garbled "a report with no cell rows fails" -body {
    logic_power::read_cell_counts "ERROR: something went wrong\n"
} -returnCodes error -result {the yosys report lists no cells}

test counts-short "a report whose rows miss cells fails" -body {
    logic_power::read_cell_counts [string map {"2  1.0   inv" "1  1.0   inv"} $miniReport]
} -returnCodes error -match glob -result {*1 cells by type but 2 in all}

# Reading the netlist and the Liberty file
test netlist-known "instances and their nets are read" -body {
    set netlist [logic_power::read_netlist $miniNetlist]
    list [llength [dict get $netlist instances]] [dict get $netlist outputs] [lindex [dict get $netlist instances] 1 2]
} -result {2 y {A b Y y}}

test netlist-empty "a netlist with no cells fails" -body {
    logic_power::read_netlist "module top(a);\n  input a;\nendmodule\n"
} -returnCodes error -result {the netlist holds no cell instances}

test liberty-cells "only the named cells are read" -body {
    dict keys [dict get [logic_power::read_liberty $miniLiberty {inv}] cells]
} -result inv

test liberty-missing-cell "a cell that the library lacks fails" -body {
    logic_power::read_liberty $miniLiberty {inv nand9}
} -returnCodes error -result {cell nand9 is not in the Liberty file}

test liberty-garbled "a line that is no Liberty statement fails" -body {
    logic_power::read_liberty [string map {"cell_leakage_power : 2;" "cell_leakage_power 2"} $miniLiberty] {inv}
} -returnCodes error -match glob -result {*cannot be read*}

test liberty-missing-file "a missing Liberty file fails before anything runs" -body {
    logic_power::estimate [file join [temporaryDirectory] logic] [file join [temporaryDirectory] absent.lib]
} -returnCodes error -match glob -result {cannot read*absent.lib}

# Pricing
test energy-table "the output table is interpolated in transition and load" -body {
    set library [logic_power::read_liberty $miniLiberty {inv}]
    near [logic_power::pin_energy $library inv Y 3e-15] 20e-15 1e-24
} -result 1

test power-known "two inverters give the hand-priced power" -body {
    set library [logic_power::read_liberty $miniLiberty {inv}]
    set netlist [logic_power::read_netlist $miniNetlist]
    set windows [dict create test_bin {0 4000000} hold {0 996000000}]
    set toggles [dict create test_bin {clk 32 b 32 y 32} hold {clk 7968 b 7968 y 7968}]
    set result [logic_power::power $library $netlist $toggles $windows]
    list [near [dict get $result testbin_w] 0.536e-6 1e-15] [near [dict get $result hold_w] 0.536e-6 1e-15] \
        [near [dict get $result leakage_w] 4e-9 1e-18]
} -result {1 1 1}

test power-clock "a window whose clock count does not fit its length fails" -body {
    set library [logic_power::read_liberty $miniLiberty {inv}]
    set netlist [logic_power::read_netlist $miniNetlist]
    set windows [dict create test_bin {0 4000000} hold {0 996000000}]
    set toggles [dict create test_bin {b 32 y 32} hold {clk 7968 b 7968 y 7968}]
    logic_power::power $library $netlist $toggles $windows
} -returnCodes error -match glob -result {the clock toggled 0 times*}

# Reading the activity
test toggles-known "only 0-1 changes inside a window count" -body {
    set vcd "\$scope module dut \$end\n\$var wire 1 ! clk \$end\n\$var wire 1 \" b \$end\n\$upscope \$end\n"
    append vcd "\$enddefinitions \$end\n#0\nx!\n0\"\n#100\n0!\n1\"\n#200\n1!\n0\"\n#300\n0!\n#400\n1!\n"
    logic_power::read_toggles $vcd {clk b} [dict create test_bin {100 400}]
} -result {test_bin {b 2 clk 2}}

test toggles-empty "a file with no definitions fails" -body {
    logic_power::read_toggles "garbage\n" {clk} [dict create test_bin {0 1}]
} -returnCodes error -result {the VCD file has no definitions}

# The sequencer on the kit's cells
testConstraint tools [expr {[info exists ::env(PDK_ROOT)] && [auto_execok yosys] ne "" && [auto_execok iverilog] ne ""}]

test sequencer-estimate "the sequencer at 4 MHz takes a few microwatts" -constraints tools -body {
    set result [logic_power::estimate [makeDirectory logic_power_run]]
    list [expr {[dict get $result testbin_w] > 1e-6 && [dict get $result testbin_w] < 20e-6}] \
        [expr {[dict get $result hold_w] > 1e-6 && [dict get $result hold_w] < 20e-6}]
} -cleanup {
    removeDirectory logic_power_run
} -result {1 1}

cleanupTests
