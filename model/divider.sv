`timescale 1ns / 1fs

module divider_model (
    input  logic       clk,
    input  logic       rstn,
    input  logic [2:0] ratio,
    output logic       fb
);

  int count;
  int modulus;

  initial begin
    count = 0;
    fb = 1'b0;
  end

  // fb rises on the ring edge that completes N cycles and is high for the first N/2 of them
  always @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      count = 0;
      fb = 1'b0;
    end else begin
      modulus = 12 + ratio;
      count = count + 1;
      if (count >= modulus) count = 0;
      fb = count < modulus / 2;
    end
  end

endmodule
