`timescale 1ns / 1fs

module monitor_model (
    input  logic       en,
    input  logic [7:0] code,
    input  logic       clk,
    output logic       cmp
);

  import model_parameters::*;

  real share;

  initial begin
    share = need("monitor_share");
    cmp = 1'b0;
  end

  // the averaged latch output as a share of full scale against the ladder
  always @(posedge clk) cmp = en && share * 256.0 >= real'(code);

  always @(negedge en) cmp = 1'b0;

endmodule
