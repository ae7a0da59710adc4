// Sequencer for ngspice's d_cosim

// The d_cosim shim passes one input vector and one output vector, most
// significant bit first, so the ports are packed in the deck's order.
module sequencer_cosim (
    input  logic [2:0] control,
    output logic [8:0] phases
);

  sequencer core (
      .clk  (control[2]),
      .rst_n(control[1]),
      .test (control[0]),
      .phi1 (phases[8]),
      .phi2 (phases[7]),
      .phi3 (phases[6]),
      .rst  (phases[5]),
      .rstr (phases[4]),
      .smp  (phases[3]),
      .valid(phases[2]),
      .tg1  (phases[1]),
      .tg2  (phases[0])
  );

endmodule
