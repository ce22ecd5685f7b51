// Search of one oscillator code by feedback counts: binary search, then the code and its neighbours.
`timescale 1ns/1ps

module code_search #(
  parameter int WIDTH  = 5,
  parameter int TARGET = 1024  // feedback edges a window when the oscillator is on frequency
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             active,      // low aborts a search and holds the code
  input  logic             start,
  input  logic             count_done,
  input  logic [11:0]      count,
  output logic [WIDTH-1:0] code,        // code under test, the kept code after done
  output logic             measure,     // the code has just changed: start a count
  output logic             done,
  output logic [11:0]      best_count   // count of the kept code
);

  localparam logic [WIDTH-1:0] TOP = {WIDTH{1'b1}};
  localparam logic [WIDTH-1:0] MSB = {1'b1, {(WIDTH - 1){1'b0}}};

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] BINARY = 3'd1;
  localparam logic [2:0] CENTRE = 3'd2;
  localparam logic [2:0] BELOW  = 3'd3;
  localparam logic [2:0] ABOVE  = 3'd4;

  logic [2:0]       phase;
  logic [WIDTH-1:0] trial;       // bit under test in the binary search
  logic [WIDTH-1:0] result;
  logic [WIDTH-1:0] kept;
  logic [WIDTH-1:0] best_code;
  logic [11:0]      best_error;
  logic [11:0]      error;
  logic             slow;
  logic             better;
  logic             counted;

  // COUNT EVALUATION
  // A count that finishes while a new one is being started belongs to the old code.
  // A neighbour must be nearer by more than the count's own +-1 to replace the kept code, so a
  // search beyond the last band ends on that band and not on a noisy neighbour.
  assign counted = count_done && !measure;
  assign slow    = (count <= 12'(TARGET));
  assign error   = slow ? 12'(TARGET) - count : count - 12'(TARGET);
  assign better  = (error + 12'd1 < best_error);
  assign kept    = slow ? code : result;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      trial      <= MSB;
      result     <= '0;
      code       <= MSB;
      measure    <= 1'b0;
      done       <= 1'b0;
      best_code  <= '0;
      best_error <= 12'hfff;
      best_count <= 12'd0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      if (!active) phase <= IDLE;
      else if (start) begin
        phase   <= BINARY;
        trial   <= MSB;
        result  <= '0;
        code    <= MSB;
        measure <= 1'b1;
      end else if (counted)
        case (phase)
          BINARY: begin
            measure <= 1'b1;
            if (trial[0]) begin
              phase  <= CENTRE;
              result <= kept;
              code   <= kept;
            end else begin
              trial  <= trial >> 1;
              result <= kept;
              code   <= kept | (trial >> 1);
            end
          end
          CENTRE: begin
            best_code  <= code;
            best_error <= error;
            best_count <= count;
            if (result != '0) begin
              phase   <= BELOW;
              code    <= result - 1'b1;
              measure <= 1'b1;
            end else if (result != TOP) begin
              phase   <= ABOVE;
              code    <= result + 1'b1;
              measure <= 1'b1;
            end else begin
              phase <= IDLE;
              done  <= 1'b1;
            end
          end
          BELOW: begin
            if (better) begin
              best_code  <= code;
              best_error <= error;
              best_count <= count;
            end
            if (result != TOP) begin
              phase   <= ABOVE;
              code    <= result + 1'b1;
              measure <= 1'b1;
            end else begin
              phase <= IDLE;
              code  <= better ? code : best_code;
              done  <= 1'b1;
            end
          end
          ABOVE: begin
            if (better) begin
              best_code  <= code;
              best_error <= error;
              best_count <= count;
            end
            phase <= IDLE;
            code  <= better ? code : best_code;
            done  <= 1'b1;
          end
          default: phase <= IDLE;
        endcase
    end

endmodule
