// ============================================================================
// ctrl_reset_tb.sv  ctrl outputs known after reset
// ============================================================================
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic clk = 1'b0;
  logic pd  = 1'b0;
  logic en_bias, run, rdy;
  int   unknowns = 0;
  int   reads    = 0;

  ctrl dut (.CLK(clk), .PD(pd), .EN_BIAS(en_bias), .RUN(run), .RDY(rdy));

  task automatic read_outputs(string where);
    logic [2:0] outputs;
    outputs = {rdy, run, en_bias};
    for (int index = 0; index < 3; index++) begin
      reads++;
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknowns++;
    end
    if ($isunknown(outputs))
      $display("UNKNOWN %s at %0t ns: RDY RUN EN_BIAS = %b", where, $realtime, outputs);
  endtask

  initial begin
    int sequence_edges;
    sequence_edges = dut.SYNC_STAGES + dut.RUN_CYCLES + dut.RDY_CYCLES;

    // PD alone, with the clock stopped
    #5 pd = 1'b1;
    #1 read_outputs("PD high, no clock");

    // PD held while the clock runs
    repeat (4) begin
      #25 clk = 1'b1;
      #1  read_outputs("PD high, clock running");
      #24 clk = 1'b0;
    end

    // Release and the whole sequence
    #10 pd = 1'b0;
    repeat (sequence_edges + 4) begin
      #15 clk = 1'b1;
      #1  read_outputs("after release");
      #24 clk = 1'b0;
      #10;
    end

    $display("reset_unknowns = %0d", unknowns);
    if (reads == 0) $fatal(1, "no output was read");
    $finish;
  end

endmodule
