// Correlator bin sequencer


module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic phi1,
    output logic phi2,
    output logic phi3,
    output logic rst,
    output logic rstr,
    output logic smp,
    output logic valid,
    output logic tg1,
    output logic tg2
);

  localparam int ClearTicks = 80;
  localparam int TestTicks = 16;
  localparam int ProductionTicks = 4000;
  localparam int WarmupBins = 18;

  typedef enum logic [1:0] {
    Idle,
    Clear,
    Run
  } state_t;

  state_t state;
  logic [1:0] rst_sync;
  logic [1:0] test_sync;
  logic test_mode;
  logic [6:0] clear_count;
  logic [11:0] tick;
  logic [4:0] bins_done;

  wire running = rst_sync[1];
  wire [11:0] last_tick = test_mode ? 12'(TestTicks - 1) : 12'(ProductionTicks - 1);
  wire [11:0] next_tick = (tick == last_tick) ? 12'd0 : tick + 12'd1;
  wire [3:0] next_phase = (next_tick > 12'd15) ? 4'd15 : next_tick[3:0];
  wire warm = (bins_done == 5'(WarmupBins));

  // Synchronise the reset release and the bin-length select
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync  <= 2'b00;
      test_sync <= 2'b00;
    end else begin
      rst_sync  <= {rst_sync[0], 1'b1};
      test_sync <= {test_sync[0], test};
    end
  end

  // Count the line clear, then ticks and warm-up bins
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= Idle;
      clear_count <= '0;
      tick        <= '0;
      bins_done   <= '0;
      test_mode   <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          if (running) begin
            state       <= Clear;
            clear_count <= '0;
          end
        end
        Clear: begin
          if (clear_count == 7'(ClearTicks - 1)) begin
            state     <= Run;
            tick      <= '0;
            test_mode <= test_sync[1];
          end else begin
            clear_count <= clear_count + 7'd1;
          end
        end
        default: begin
          tick <= next_tick;
          if (next_tick == 12'd0) begin
            test_mode <= test_sync[1];
            if (!warm) bins_done <= bins_done + 5'd1;
          end
        end
      endcase
    end
  end

  wire entering = (state == Clear) && (clear_count == 7'(ClearTicks - 1));
  wire [3:0] phase = entering ? 4'd0 : next_phase;

  // Decode the bin phases one tick ahead, so each output is a flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {phi1, phi2, phi3, rst, rstr, smp, valid} <= '0;
    end else if (state == Run || entering) begin
      phi1  <= (phase >= 4'd3) && (phase <= 4'd6);
      phi3  <= (phase == 4'd5);
      phi2  <= (phase >= 4'd8) && (phase <= 4'd10);
      rst   <= (phase <= 4'd1);
      rstr  <= (phase == 4'd1);
      smp   <= (phase <= 4'd2) || (phase >= 4'd12);
      valid <= (phase >= 4'd14) && warm;
    end else begin
      {phi1, phi2, phi3, rst, rstr, smp, valid} <= '0;
    end
  end

  // Move the transfer gates half a tick inside the plate pulses
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tg1 <= 1'b0;
      tg2 <= 1'b0;
    end else if (state == Clear) begin
      tg1 <= 1'b1;
      tg2 <= 1'b1;
    end else if (state == Run) begin
      tg1 <= (tick >= 12'd3) && (tick <= 12'd5);
      tg2 <= (tick >= 12'd8) && (tick <= 12'd9);
    end else begin
      tg1 <= 1'b0;
      tg2 <= 1'b0;
    end
  end

endmodule
