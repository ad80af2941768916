`timescale 1ns / 1ps

module fb_counter #(
    parameter int unsigned WIDTH = 8
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  assign count_next = count + 1'b1;

  // gray is registered, so one bit changes for each fb edge
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= count_next;
      gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule
