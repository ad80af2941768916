`timescale 1ns / 1ps

module toggle_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic toggle,
    output logic strobe
);

  logic seen;
  logic last;

  sync2 toggle_stages (
      .clk(clk),
      .rst_n(rst_n),
      .d(toggle),
      .q(seen)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) last <= 1'b0;
    else last <= seen;
  end

  assign strobe = seen != last;

endmodule
