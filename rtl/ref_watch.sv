`timescale 1ns / 1ps

module ref_watch #(
    parameter int unsigned IDLE_CYCLES = 4
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic [3:0] ref_gray,
    output logic       missing
);

  logic [3:0] seen;
  logic [3:0] last;
  logic armed;
  logic [$clog2(IDLE_CYCLES)-1:0] idle;

  sync2 #(
      .WIDTH(4)
  ) gray_sync (
      .clk(fb),
      .rst_n(rst_n),
      .d(ref_gray),
      .q(seen)
  );

  // a count rather than a toggle, so that an even number of reference edges in one fb
  // cycle still reads as a change while fb runs slower than the reference
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      last <= '0;
      armed <= 1'b0;
      idle <= '0;
      missing <= 1'b0;
    end else begin
      last <= seen;
      if (seen != last) begin
        armed <= 1'b1;
        idle <= '0;
        missing <= 1'b0;
      end else if (!armed) begin
        idle <= '0;
      end else if (idle == $bits(idle)'(IDLE_CYCLES - 1)) begin
        missing <= 1'b1;
      end else begin
        idle <= idle + 1'b1;
      end
    end
  end

endmodule
