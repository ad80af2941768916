`timescale 1ns / 1ps

module stable_capture #(
    parameter int unsigned WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] seen;
  logic [WIDTH-1:0] last;

  sync2 #(
      .WIDTH(WIDTH)
  ) data_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(d),
      .q(seen)
  );

  // a field is taken only when two samples agree, because its bits may cross one cycle apart
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last <= '0;
      q <= '0;
    end else begin
      last <= seen;
      if (seen == last) q <= seen;
    end
  end

endmodule
