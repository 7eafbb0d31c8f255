// Sequencer for benches that start the loop at its settled state, past the bias wait.
`timescale 1ns / 1ps

module sequencer_released (
    input  logic clk,
    input  logic pd,
    input  logic valid,
    input  logic window,
    output logic integrator_reset,
    output logic lock
);

  taivar_sequencer sequencer (.*);

  // The wait state is forced off through the bench's 1 us of power-down, which gives the operating
  // point, and for 1 us after it. From then on the RTL runs as it is.
  initial begin
    force sequencer.waiting = 1'b0;
    force sequencer.count = 6'd0;
    force sequencer.lock = 1'b0;
    #2000;
    release sequencer.waiting;
    release sequencer.count;
    release sequencer.lock;
  end

endmodule
