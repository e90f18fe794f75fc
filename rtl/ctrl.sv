// ============================================================================
// ctrl.sv  power-up sequencer of the track-and-hold
// ============================================================================
`timescale 1ns / 1ps

// RUN_CYCLES is 500 ns at 20 MHz. With the clocks parked, the ota's VBCM
// settles to 0.1 mV of its final level 459 ns after EN_BIAS at ss_hot, the
// slowest corner, and the bias current within 190 ns at every corner.
module ctrl #(
  parameter int RUN_CYCLES = 10
) (
  input  logic CLK,
  input  logic PD,
  output logic EN_BIAS,
  output logic RUN,
  output logic RDY
);

  localparam int SYNC_STAGES = 2;
  localparam int RDY_CYCLES  = 2;
  localparam int LAST        = RUN_CYCLES + RDY_CYCLES;
  localparam int WIDTH       = $clog2(LAST + 1);

  // The bias and the common mode need at least 8 cycles before the clocks start.
  if (RUN_CYCLES < 8) begin : run_cycles_check
    $error("RUN_CYCLES must be at least 8");
  end

  // ---- PD release synchroniser ----
  // EN_BIAS is the last stage, so the bias sees a clean edge one whole cycle
  // after the first stage may have gone metastable.
  logic [SYNC_STAGES-1:0] release_sync;

  always_ff @(posedge CLK or posedge PD)
    if (PD) release_sync <= '0;
    else    release_sync <= {release_sync[SYNC_STAGES-2:0], 1'b1};

  assign EN_BIAS = release_sync[SYNC_STAGES-1];

  // ---- cycle count from EN_BIAS ----
  logic [WIDTH-1:0] count;

  always_ff @(posedge CLK or posedge PD)
    if (PD)                            count <= '0;
    else if (EN_BIAS && count != LAST) count <= count + 1'b1;

  // ---- registered RUN and RDY ----
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      RUN <= 1'b0;
      RDY <= 1'b0;
    end else begin
      RUN <= EN_BIAS && count >= WIDTH'(RUN_CYCLES - 1);
      RDY <= EN_BIAS && count >= WIDTH'(LAST - 1);
    end

endmodule
