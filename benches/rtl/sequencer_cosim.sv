// Sequencer with its bench clock for ngspice

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [0:1] control,
    output logic [0:9] phases
);

  logic clk = 1'b0;

  // Run CLK at 4 MHz inside the digital domain
  always #125 clk = ~clk;

  sequencer core (
      .clk  (clk),
      .rst_n(control[0]),
      .test (control[1]),
      .phi1 (phases[0]),
      .phi2 (phases[1]),
      .phi3 (phases[2]),
      .rst  (phases[3]),
      .rsta (phases[4]),
      .smp  (phases[5]),
      .valid(phases[6]),
      .tg1  (phases[7]),
      .tg2  (phases[8])
  );

  assign phases[9] = clk;

endmodule
