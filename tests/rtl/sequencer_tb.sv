// Sequencer timing testbench

`timescale 1ns / 1ps

module sequencer_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b1;
  logic phi1, phi2, phi3, rst, rstr, smp, valid, tg1, tg2;
  int failures = 0;
  int unknowns = 0;

  sequencer dut (.*);

  always #125 clk = ~clk;

  wire [8:0] outputs = {phi1, phi2, phi3, rst, rstr, smp, valid, tg1, tg2};

  task automatic expect_bits(input string what, input logic [8:0] expected);
    if (outputs !== expected) begin
      failures++;
      $display("FAIL %s at %0t ns: outputs %b, expected %b", what, $time, outputs, expected);
    end
  endtask

  // Expected outputs in the middle of a tick and half a tick later
  function automatic logic [8:0] plates(input int phase, input bit warm);
    logic [8:0] bits = '0;
    bits[8] = (phase >= 3 && phase <= 6);
    bits[7] = (phase >= 8 && phase <= 10);
    bits[6] = (phase == 5);
    bits[5] = (phase <= 1);
    bits[4] = (phase == 1);
    bits[3] = (phase <= 2 || phase >= 12);
    bits[2] = (phase >= 14) && warm;
    return bits;
  endfunction

  function automatic logic [1:0] gates_early(input int phase);
    // first half of the tick
    return {phase >= 4 && phase <= 6, phase >= 9 && phase <= 10};
  endfunction

  function automatic logic [1:0] gates_late(input int phase);
    // second half of the tick
    return {phase >= 3 && phase <= 5, phase >= 8 && phase <= 9};
  endfunction

  task automatic check_bin(input int bin, input int ticks);
    for (int tick = 0; tick < ticks; tick++) begin
      int phase = (tick > 15) ? 15 : tick;
      logic [8:0] expected = plates(phase, bin >= 18);
      // sample a quarter and three quarters into the tick
      #62.5;
      expected[1:0] = (tick == 0 && bin == 0) ? 2'b11 : gates_early(phase);
      if (tick >= 16) expected[1:0] = 2'b00;
      expect_bits($sformatf("bin %0d tick %0d early", bin, tick), expected);
      #125;
      expected[1:0] = (tick >= 16) ? 2'b00 : gates_late(phase);
      expect_bits($sformatf("bin %0d tick %0d late", bin, tick), expected);
      #62.5;
    end
  endtask

  initial begin
    // Outputs must be known and idle while RST_N is low
    #1000;
    if ($isunknown(outputs)) unknowns++;
    expect_bits("held in reset", '0);

    // Release between clock edges, then watch the 80-tick line clear
    @(posedge clk);
    #10 rst_n = 1'b1;
    @(posedge clk);
    @(posedge clk);
    @(posedge clk);
    for (int tick = 0; tick < 80; tick++) begin
      #62.5;
      if ($isunknown(outputs)) unknowns++;
      expect_bits($sformatf("clear tick %0d early", tick), tick == 0 ? 9'b0 : 9'b000000011);
      #125;
      expect_bits($sformatf("clear tick %0d late", tick), 9'b000000011);
      #62.5;
    end

    // Test bins, with VALID only from bin 18
    for (int bin = 0; bin < 20; bin++) begin
      check_bin(bin, 16);
    end

    // Production bins hold tick 15's state
    test = 1'b0;
    check_bin(20, 16);
    check_bin(21, 4000);
    check_bin(22, 16);

    // A new reset must drop every output at once
    #100 rst_n = 1'b0;
    #1;
    expect_bits("asynchronous reset", '0);
    if ($isunknown(outputs)) unknowns++;

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
