// Sequencer with its bench clock for ngspice

`timescale 10ns / 10ns

module sequencer_cosim (
    input  logic [0:1] control,
    output logic [0:9] phases
);

  logic clk = 1'b0;

  // Start CLK at 4 MHz (130 ns low, 120 ns high) once the supplies have ramped.
  // The 10 ns time unit equals the benches' largest analog step, so a step
  // that ngspice rejects after Icarus has moved on never falls a whole unit
  // behind, which the co-simulation cannot roll back.
  initial begin
    #150;
    forever begin
      #13 clk = 1'b1;
      #12 clk = 1'b0;
    end
  end

  sequencer core (
      .clk  (clk),
      .rst_n(control[0]),
      .test (control[1]),
      .phi1 (phases[0]),
      .phi2 (phases[1]),
      .phi3 (phases[2]),
      .rst  (phases[3]),
      .rstr (phases[4]),
      .smp  (phases[5]),
      .valid(phases[6]),
      .tg1  (phases[7]),
      .tg2  (phases[8])
  );

  assign phases[9] = clk;

endmodule
