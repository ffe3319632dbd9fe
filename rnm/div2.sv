`timescale 1ns / 1fs
module rnm_div2 (
  input  logic clk,
  input  logic en,
  output logic half
);
  logic [1:0] en_r;

  initial begin
    en_r = 2'b00;
    half = 1'b0;
  end

  // en low clears the retiming flops at once; half then parks low on the next rising edge through
  // its own D input, so a fall of en never cuts a pulse short
  always @(posedge clk or negedge en)
    if (!en) en_r <= 2'b00;
    else en_r <= {en_r[0], en};

  always @(posedge clk) half <= en_r[1] & ~half;
endmodule
