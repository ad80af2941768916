`timescale 1ns / 1fs

module bias_model (
    input  logic en,
    output logic ready
);

  import model_parameters::*;

  real startup;

  initial begin
    startup = ns(need("bias_startup_s"));
    ready = 1'b0;
  end

  always @(en) begin
    ready = 1'b0;
    if (en) begin
      #(startup);
      if (en) ready = 1'b1;
    end
  end

endmodule
