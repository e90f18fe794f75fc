// ============================================================================
// ctrl_tb.sv  ctrl against a reference model, PD pulses
// ============================================================================
`timescale 1ns / 1ps

module ctrl_tb;

  logic clk = 1'b0;
  logic pd  = 1'b0;
  logic en_bias, run, rdy;

  ctrl dut (.CLK(clk), .PD(pd), .EN_BIAS(en_bias), .RUN(run), .RDY(rdy));

  // Counts come from the design's own parameters.
  int sync_stages, run_cycles, rdy_cycles, sequence_edges;
  real period = 50.0;
  int failures = 0;
  int checks   = 0;
  int seed     = 20240611;

  // ---- clock ----
  initial forever begin
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  end

  // ---- reference model ----
  // The model counts the CLK edges seen with PD low since PD last rose. A PD
  // fall in the same time step as an edge may or may not count, so the model
  // keeps a low and a high count and collapses them to whichever the outputs
  // show first.
  int count_low  = 0;
  int count_high = 0;
  realtime edge_at      = -1.0;
  realtime pd_rose_at   = -1.0;
  realtime pd_fell_at   = -1.0;
  bit      model_live   = 1'b0;

  always @(posedge clk) edge_at = $realtime;
  always @(negedge pd)  pd_fell_at = $realtime;
  always @(posedge pd)  begin
    pd_rose_at = $realtime;
    model_live = 1'b1;
  end

  function automatic logic [2:0] expected(int count);
    return {count >= sync_stages + run_cycles + rdy_cycles,
            count >= sync_stages + run_cycles,
            count >= sync_stages};
  endfunction

  task automatic compare(string where);
    logic [2:0] seen;
    logic [2:0] want_low, want_high;
    seen      = {rdy, run, en_bias};
    want_low  = expected(count_low);
    want_high = expected(count_high);
    checks++;
    if (seen === want_low && seen === want_high) begin
    end else if (seen === want_high) begin
      count_low = count_high;
    end else if (seen === want_low) begin
      count_high = count_low;
    end else begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH %s at %0t ns: RDY RUN EN_BIAS = %b, expected %b (count %0d..%0d)",
                 where, $realtime, seen, want_low, count_low, count_high);
    end
  endtask

  // Outputs are read as each CLK edge comes, before the registers move, and
  // again 1 ps after each event, once every register has settled.
  always @(posedge clk) if (model_live) begin
    realtime this_edge;
    this_edge = $realtime;
    if (pd === 1'b0 && pd_rose_at != this_edge) compare("before CLK");
    #0.001;
    if (pd !== 1'b0) begin
      count_low  = 0;
      count_high = 0;
    end else if (pd_fell_at < this_edge) begin
      count_low++;
      count_high++;
    end else if (pd_fell_at == this_edge) begin
      count_high++;
    end
    compare("after CLK");
  end

  always @(posedge pd) begin
    #0.001;
    count_low  = 0;
    count_high = 0;
    compare("after PD");
  end

  // ---- registered outputs ----
  // Outputs may move only at a CLK rise or a PD rise.
  always @(en_bias or run or rdy) if (model_live) begin
    if ($realtime != edge_at && $realtime != pd_rose_at) begin
      failures++;
      $display("GLITCH at %0t ns: RDY RUN EN_BIAS = %b", $realtime, {rdy, run, en_bias});
    end
  end

  // ---- coverage of PD assertion by state ----
  string state_names[5];
  int    state_hits[5];

  initial begin
    state_names[0] = "released";
    state_names[1] = "synchroniser";
    state_names[2] = "counting";
    state_names[3] = "run";
    state_names[4] = "ready";
    foreach (state_hits[state]) state_hits[state] = 0;
  end

  always @(posedge pd) begin
    int count;
    count = count_low;
    if (count == 0)                                           state_hits[0]++;
    else if (count < sync_stages)                             state_hits[1]++;
    else if (count < sync_stages + run_cycles)                state_hits[2]++;
    else if (count < sync_stages + run_cycles + rdy_cycles)   state_hits[3]++;
    else                                                      state_hits[4]++;
  end

  // ---- stimulus ----
  task automatic wait_edges(int edges);
    repeat (edges) @(posedge clk);
  endtask

  // PD rises rise_at ns after an edge and falls fall_at ns after the edge
  // that comes high_edges later; negative fall_at ends the pulse before it.
  task automatic pd_pulse(int edges_before, real rise_at, int high_edges, real fall_at);
    wait_edges(edges_before);
    #(rise_at) pd = 1'b1;
    if (fall_at < 0.0) begin
      wait_edges(high_edges - 1);
      @(posedge clk);
      #(period + fall_at) pd = 1'b0;
    end else begin
      wait_edges(high_edges);
      #(fall_at) pd = 1'b0;
    end
  endtask

  // PD high for width ns, starting at_phase of a cycle after edges_before edges.
  task automatic pd_width(int edges_before, real at_phase, real width);
    wait_edges(edges_before);
    #(at_phase * period) pd = 1'b1;
    #(width) pd = 1'b0;
  endtask

  // PD widths (ns) and PD edge offsets from a CLK edge (ns)
  real widths[7];
  real offsets[9];

  initial begin
    widths[0]  = 0.01;  widths[1]  = 0.3;   widths[2]  = 5.0;   widths[3] = 24.0;
    widths[4]  = 49.9;  widths[5]  = 75.0;  widths[6]  = 500.0;
    offsets[0] = -1.0;  offsets[1] = -0.1;  offsets[2] = -0.01; offsets[3] = 0.0;
    offsets[4] = 0.01;  offsets[5] = 0.1;   offsets[6] = 1.0;   offsets[7] = 12.5;
    offsets[8] = 37.5;
  end

  initial begin
    int random_edges;
    real random_phase, random_width;

    sync_stages    = dut.SYNC_STAGES;
    run_cycles     = dut.RUN_CYCLES;
    rdy_cycles     = dut.RDY_CYCLES;
    sequence_edges = sync_stages + run_cycles + rdy_cycles;

    // Power-up with PD high
    #1 pd = 1'b1;
    #(3.3 * period) pd = 1'b0;
    wait_edges(sequence_edges + 3);

    // PD asserted in every state, pulses of every width
    foreach (widths[w])
      for (int edges = 0; edges <= sequence_edges + 1; edges++)
        pd_width(edges, 0.3, widths[w]);
    wait_edges(sequence_edges + 2);

    // PD edges near a CLK edge
    foreach (offsets[rise])
      foreach (offsets[fall]) begin
        pd_pulse(sequence_edges + 1, offsets[rise] < 0.0 ? period + offsets[rise] : offsets[rise],
                 2, offsets[fall]);
        wait_edges(sequence_edges + 1);
      end

    // Random pulses with a fixed seed
    repeat (300) begin
      random_edges = $unsigned($random(seed)) % (sequence_edges + 4);
      random_phase = ($unsigned($random(seed)) % 1000) / 1000.0;
      random_width = 0.01 * (10.0 ** (($unsigned($random(seed)) % 5000) / 1000.0));
      pd_width(random_edges, random_phase, random_width);
    end
    wait_edges(sequence_edges + 2);

    // The slowest clock
    period = 1000.0;
    wait_edges(2);
    for (int edges = 0; edges <= sequence_edges + 1; edges += 3)
      pd_width(edges, 0.5, 2.0);
    wait_edges(sequence_edges + 2);
    period = 50.0;
    wait_edges(2);

    // ---- results ----
    if (run_cycles < 8 || rdy_cycles != 2) begin
      failures++;
      $display("RUN_CYCLES = %0d or RDY_CYCLES = %0d is outside the sequence's rule",
               run_cycles, rdy_cycles);
    end
    $display("PD asserted by state:");
    foreach (state_hits[state]) begin
      $display("  %-13s %0d", state_names[state], state_hits[state]);
      if (state_hits[state] == 0) failures++;
    end
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
