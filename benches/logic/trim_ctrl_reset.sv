// ============================================================================
// benches/logic/trim_ctrl_reset.sv    trim_ctrl outputs known after reset
// ============================================================================

`timescale 1ns / 1ps

module trim_ctrl_reset;

  logic       rst_n;
  logic       sclk;
  logic       csb;
  logic       sdi;
  logic [4:0] code;
  logic       en;
  logic       pol;

  logic [6:0] unknown;

  trim_ctrl dut (.rst_n, .sclk, .csb, .sdi, .code, .en, .pol);

  function automatic logic [6:0] unknown_bits(input logic [6:0] bits);
    foreach (bits[i]) unknown_bits[i] = (bits[i] !== 1'b0) && (bits[i] !== 1'b1);
  endfunction

  // Power-up with every input unknown
  // The serial inputs stay unknown for part of the reset, as they would
  // from a controller that is still starting, and settle before it ends.
  initial begin
    {rst_n, sclk, csb, sdi} = 4'bxxxx;
    unknown = '0;

    #10  rst_n = 1'b0;
    #40  unknown |= unknown_bits({code, en, pol});
    #10  {sclk, csb, sdi} = 3'b010;
    #30  unknown |= unknown_bits({code, en, pol});
    #10  rst_n = 1'b1;
    #100 unknown |= unknown_bits({code, en, pol});

    $display("outputs after reset: code %b, en %b, pol %b", code, en, pol);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
