// Sequencer output edges under the benches' clock

`timescale 1ns / 1ps

module sequencer_edges_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b1;
  logic phi1, phi2, phi3, rst, rstr, smp, valid, tg1, tg2;

  sequencer dut (.*);

  // Clock of the benches, rising at 130 ns and every 250 ns after
  initial begin
    #130 clk = 1'b1;
    forever #125 clk = ~clk;
  end

  // Release the reset where the benches' input bridge does
  initial #2014 rst_n = 1'b1;

  // Print the time of every change between known outputs
  wire [8:0] outputs = {phi1, phi2, phi3, rst, rstr, smp, valid, tg1, tg2};
  logic [8:0] previous = 'x;
  always @(outputs) begin
    if (!$isunknown(previous) && !$isunknown(outputs)) $display("edge %0d", $time);
    previous = outputs;
  end

  initial begin
    #190000 $display("done");
    $finish;
  end

endmodule
