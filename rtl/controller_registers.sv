// Host register block of the controller.
`timescale 1ns/1ps

module controller_registers #(
  parameter logic [7:0] CTRL_RESET   = 8'h00,
  parameter logic [7:0] LOOP_RESET   = 8'h03,
  parameter logic [7:0] COARSE_RESET = 8'd16,
  parameter logic [7:0] FINE_RESET   = 8'd128,
  parameter logic [7:0] FRAC_RESET   = 8'd0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic       locked,
  input  logic       lol_set,
  input  logic       calfail,
  input  logic [2:0] state,
  input  logic [4:0] coarse,
  input  logic [7:0] fine,
  output logic [6:0] ctrl,
  output logic [7:0] loop,
  output logic [4:0] coarse_set,
  output logic [7:0] fine_set,
  output logic [7:0] frac_set,
  output logic       fine_written,  // FINE_SET or FRAC_SET written at the last edge
  output logic       lol
);

  localparam logic [2:0] ADDR_CTRL       = 3'd0;
  localparam logic [2:0] ADDR_LOOP       = 3'd1;
  localparam logic [2:0] ADDR_COARSE_SET = 3'd2;
  localparam logic [2:0] ADDR_FINE_SET   = 3'd3;
  localparam logic [2:0] ADDR_STATUS     = 3'd4;
  localparam logic [2:0] ADDR_COARSE     = 3'd5;
  localparam logic [2:0] ADDR_FINE       = 3'd6;
  localparam logic [2:0] ADDR_FRAC_SET   = 3'd7;

  logic lol_clear;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl         <= CTRL_RESET[6:0];
      loop         <= LOOP_RESET;
      coarse_set   <= COARSE_RESET[4:0];
      fine_set     <= FINE_RESET;
      frac_set     <= FRAC_RESET;
      fine_written <= 1'b0;
    end else begin
      fine_written <= we && (addr == ADDR_FINE_SET || addr == ADDR_FRAC_SET);
      if (we)
        case (addr)
          ADDR_CTRL:       ctrl       <= wdata[6:0];
          ADDR_LOOP:       loop       <= wdata;
          ADDR_COARSE_SET: coarse_set <= wdata[4:0];
          ADDR_FINE_SET:   fine_set   <= wdata;
          ADDR_FRAC_SET:   frac_set   <= wdata;
          default: ;
        endcase
    end

  // STICKY LOSS OF LOCK
  // Only a write clears the flag: there is no read strobe, and a host may leave addr at STATUS.
  // A loss of lock in the cycle of the clearing write wins.
  assign lol_clear = we && (addr == ADDR_STATUS) && wdata[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)         lol <= 1'b0;
    else if (lol_set)   lol <= 1'b1;
    else if (lol_clear) lol <= 1'b0;

  // READS
  always_comb
    case (addr)
      ADDR_CTRL:       rdata = {1'b0, ctrl};
      ADDR_LOOP:       rdata = loop;
      ADDR_COARSE_SET: rdata = {3'd0, coarse_set};
      ADDR_FINE_SET:   rdata = fine_set;
      ADDR_STATUS:     rdata = {1'b0, state, 1'b0, calfail, lol, locked};
      ADDR_COARSE:     rdata = {3'd0, coarse};
      ADDR_FINE:       rdata = fine;
      default:    rdata = frac_set;
    endcase

endmodule
