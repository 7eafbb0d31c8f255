`timescale 1ns / 1ps

module sequencer_reset;

  // No variable of the sequencer has an initial value, so every flip-flop starts unknown. One copy sees
  // PD with CLK stopped and the other with CLK running, and both then run through the wait, a lock and
  // its loss.
  logic stopped_clk = 1'b0;
  logic running_clk = 1'b0;
  logic pd = 1'b0;
  logic valid = 1'b1;
  logic window = 1'b1;
  wire stopped_reset;
  wire stopped_lock;
  wire running_reset;
  wire running_lock;

  taivar_sequencer stopped (
      .clk(stopped_clk),
      .pd(pd),
      .valid(valid),
      .window(window),
      .integrator_reset(stopped_reset),
      .lock(stopped_lock)
  );

  taivar_sequencer running (
      .clk(running_clk),
      .pd(pd),
      .valid(valid),
      .window(window),
      .integrator_reset(running_reset),
      .lock(running_lock)
  );

  always #500 running_clk = ~running_clk;

  initial begin
    #3000;
    forever #500 stopped_clk = ~stopped_clk;
  end

  // SAMPLES
  logic [3:0] outputs;
  logic [3:0] unknown_seen = '0;
  int samples = 0;
  int lock_rises = 0;
  bit sampling = 1'b0;

  assign outputs = {stopped_reset, stopped_lock, running_reset, running_lock};

  always #10
    if (sampling) begin
      samples++;
      for (int index = 0; index < 4; index++) if ($isunknown(outputs[index])) unknown_seen[index] = 1'b1;
    end

  always @(outputs) if (sampling) for (int index = 0; index < 4; index++)
    if ($isunknown(outputs[index])) unknown_seen[index] = 1'b1;

  always @(posedge running_lock) lock_rises++;
  always @(posedge stopped_lock) lock_rises++;

  initial begin
    #105;
    $display("unknown_before_reset = %0d", $countbits(outputs, 'x, 'z));
    #95 pd = 1'b1;
    #1 sampling = 1'b1;
    #1999 pd = 1'b0;

    // WAIT, LOCK AND ITS LOSS
    #90000;
    valid = 1'b0;
    #20000;
    window = 1'b0;
    valid = 1'b1;
    #1000;
    sampling = 1'b0;

    $display("unknown after reset (integrator_reset, lock): CLK stopped %b %b, running %b %b",
             unknown_seen[3], unknown_seen[2], unknown_seen[1], unknown_seen[0]);
    $display("samples = %0d", samples);
    $display("lock_rises = %0d", lock_rises);
    $display("reset_unknowns = %0d", $countones(unknown_seen));
    $display("sequencer reset test finished");
    $finish;
  end

endmodule
