// Sequencer activity for the logic power estimate
`timescale 1ps / 1ps

module logic_power_tb;

  localparam integer HalfTick = 125000;
  localparam integer TestBin = 20;
  localparam integer HeldBin = 22;

  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg test = 1'b1;
  wire phi1, phi2, phi3, rst, rstr, smp, valid, tg1, tg2;
  integer bin = -1;
  reg [63:0] bin_start = 0;

  sequencer dut (
      .clk(clk),
      .test(test),
      .rst_n(rst_n),
      .phi1(phi1),
      .phi2(phi2),
      .phi3(phi3),
      .rst(rst),
      .rstr(rstr),
      .smp(smp),
      .valid(valid),
      .tg1(tg1),
      .tg2(tg2)
  );

  always #HalfTick clk = ~clk;

  // Mark the windows at the bin starts, where RST rises
  always @(posedge rst) begin
    if (bin == TestBin) $display("window test_bin %0d %0d", bin_start, $time);
    if (bin == HeldBin) $display("window hold %0d %0d", bin_start + 32 * HalfTick, $time);
    bin = bin + 1;
    bin_start = $time;
  end

  // Run test bins past the warm-up, then one production bin
  initial begin
    $dumpfile("activity.vcd");
    $dumpvars(1, dut);
    #(16 * HalfTick) rst_n = 1'b1;
    wait (bin == TestBin + 1);
    test = 1'b0;
    wait (bin == HeldBin + 1);
    $finish;
  end

  // Stop a sequencer that never starts its bins
  initial begin
    #(64'd2_000_000_000);
    $display("error: no production bin after 2 ms");
    $finish;
  end

endmodule
