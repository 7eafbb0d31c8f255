// Wake-up sequencer: bias wait, integrator release and lock detection on one shared counter.
`timescale 1ns / 1ps

module taivar_sequencer (
    input  logic clk,
    input  logic pd,                  // asynchronous reset, high in power-down
    input  logic valid,               // both comparators fired in the last race
    input  logic window,              // the last race was closer than the lock window
    output logic integrator_reset,
    output logic lock
);

  localparam int unsigned WAIT_CYCLES = 64;
  localparam int unsigned LOCK_CYCLES = 16;

  logic       waiting;
  logic [5:0] count;
  logic       good;
  logic       wait_done;
  logic       count_done;

  assign good = valid & window;
  assign wait_done = count == 6'(WAIT_CYCLES - 1);
  assign count_done = count == 6'(LOCK_CYCLES - 1);
  assign integrator_reset = waiting;

  // While locked the counter counts bad races, so LOCK needs as many to fall as to rise.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      waiting <= 1'b1;
      lock    <= 1'b0;
      count   <= '0;
    end else if (waiting) begin
      count <= count + 6'd1;
      if (wait_done) begin
        waiting <= 1'b0;
        count   <= '0;
      end
    end else if (good != lock) begin
      count <= count + 6'd1;
      if (count_done) begin
        lock  <= ~lock;
        count <= '0;
      end
    end else begin
      count <= '0;
    end
  end

endmodule
