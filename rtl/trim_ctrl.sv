// ============================================================================
// rtl/trim_ctrl.sv    serial trim code and enable register
// ============================================================================

`timescale 1ns / 1ps

module trim_ctrl (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       csb,
  input  logic       sdi,
  output logic [4:0] code,
  output logic       en,
  output logic       pol
);

  localparam int         WORD_BITS  = 8;
  localparam logic [3:0] COUNT_OVER = 4'(WORD_BITS + 1);
  localparam logic [4:0] CODE_RESET = 5'd16;

  logic [WORD_BITS-1:0] shift;
  logic [3:0]           count;
  logic                 start;

  // Word start flag
  // Held set while csb is high, so the first sclk edge of a word restarts the
  // count. The count itself is never cleared by csb, because csb also clocks
  // the output register and would race it.
  always_ff @(posedge sclk or posedge csb)
    if (csb) start <= 1'b1;
    else     start <= 1'b0;

  // Bit count, saturating one past a word
  // Reset leaves the count saturated, so a word cut by rst_n is discarded.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n)                   count <= COUNT_OVER;
    else if (start)               count <= 4'd1;
    else if (count != COUNT_OVER) count <= count + 4'd1;

  // Shift register, MSB first
  always_ff @(posedge sclk)
    shift <= {shift[WORD_BITS-2:0], sdi};

  // Output register, loaded when csb rises after exactly one word
  always_ff @(posedge csb or negedge rst_n)
    if (!rst_n) begin
      en   <= 1'b0;
      code <= CODE_RESET;
    end else if (count == 4'(WORD_BITS)) begin
      en   <= shift[7];
      code <= shift[4:0];
    end

  // Single-phase operation only
  assign pol = 1'b0;

endmodule
