`timescale 1ns / 1ps

module ref_watch #(
    parameter int unsigned IDLE_CYCLES = 4
) (
    input  logic fb,
    input  logic rst_n,
    input  logic ref_toggle,
    output logic missing
);

  logic toggle_seen;
  logic toggle_last;
  logic [$clog2(IDLE_CYCLES)-1:0] idle;

  sync2 toggle_sync (
      .clk(fb),
      .rst_n(rst_n),
      .d(ref_toggle),
      .q(toggle_seen)
  );

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      toggle_last <= 1'b0;
      idle <= '0;
      missing <= 1'b0;
    end else begin
      toggle_last <= toggle_seen;
      if (toggle_seen != toggle_last) begin
        idle <= '0;
        missing <= 1'b0;
      end else if (idle == $bits(idle)'(IDLE_CYCLES - 1)) begin
        missing <= 1'b1;
      end else begin
        idle <= idle + 1'b1;
      end
    end
  end

endmodule
