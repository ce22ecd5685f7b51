// Feedback edge count over 1024 reference cycles, crossed from the fb domain in Gray code.
`timescale 1ns/1ps

module feedback_counter #(
  parameter int SETTLE = 32  // cycles between a restart and the start of the window
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        restart,  // begin a new settle and window on the next edge
  output logic        done,     // one cycle, with count valid
  output logic [11:0] count,
  output logic [11:0] edges     // running feedback edge count in the clk domain
);

  localparam int WINDOW = 1024;
  localparam int LAST   = SETTLE + WINDOW - 1;

  logic [11:0] binary_fb;
  logic [11:0] binary_next;
  logic [11:0] gray_fb;
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] binary_sync;
  logic [11:0] base;
  logic [10:0] timer;

  // FB DOMAIN
  // Only the registered Gray word leaves the domain, so one bit changes per fb edge.
  assign binary_next = binary_fb + 12'd1;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      binary_fb <= 12'd0;
      gray_fb   <= 12'd0;
    end else begin
      binary_fb <= binary_next;
      gray_fb   <= binary_next ^ (binary_next >> 1);
    end

  // SYNCHRONISER
  // In lock the fb edges sit within a few ps of the rising clk edges, so the Gray word is sampled
  // on the falling edge, half a period away from them, and every count in lock is exact. Out of
  // lock a sample may go metastable; it has a full period to resolve before the second flop.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= 12'd0;
      gray_sync <= 12'd0;
    end else begin
      gray_meta <= gray_fb;
      gray_sync <= gray_meta;
    end

  // DECODE
  // The decode has half a period from the second flop to the rising edge.
  for (genvar bit_index = 0; bit_index < 12; bit_index++) begin : gray_decode
    assign binary_sync[bit_index] = ^(gray_sync >> bit_index);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) edges <= 12'd0;
    else        edges <= binary_sync;

  // WINDOW
  // Both ends see the same synchroniser latency, so it cancels in the difference.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer <= 11'd0;
      base  <= 12'd0;
      count <= 12'd0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (restart) timer <= 11'd0;
      else if (timer == 11'(LAST)) begin
        timer <= 11'd0;
        count <= edges - base;
        done  <= 1'b1;
      end else begin
        timer <= timer + 11'd1;
        if (timer == 11'(SETTLE - 1)) base <= edges;
      end
    end

endmodule
