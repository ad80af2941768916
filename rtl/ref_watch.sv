`timescale 1ns / 1ps

module ref_watch #(
    parameter int unsigned IDLE_CYCLES = 4,
    parameter int unsigned RETURN_CHANGES = 4,
    parameter bit ARMED = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] ref_gray,
    output logic       missing,
    output logic       present
);

  logic [3:0] seen;
  logic [3:0] last;
  logic armed;
  logic [$clog2(IDLE_CYCLES)-1:0] idle;
  logic [$clog2(RETURN_CHANGES)-1:0] changes;

  sync2 #(
      .WIDTH(4)
  ) gray_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(ref_gray),
      .q(seen)
  );

  // a count rather than a toggle, so that an even number of reference edges in one cycle still
  // reads as a change while this clock runs slower than the reference. Missing clears only after
  // several changes, so that the reference domain, whose synchroniser restarts with the
  // reference, always sees it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last <= '0;
      armed <= ARMED;
      idle <= '0;
      changes <= '0;
      missing <= 1'b0;
      present <= 1'b0;
    end else begin
      last <= seen;
      if (seen != last) begin
        armed <= 1'b1;
        idle <= '0;
        if (changes == $bits(changes)'(RETURN_CHANGES - 1)) begin
          missing <= 1'b0;
          present <= 1'b1;
        end else begin
          changes <= changes + 1'b1;
        end
      end else if (!armed) begin
        idle <= '0;
      end else if (idle == $bits(idle)'(IDLE_CYCLES - 1)) begin
        missing <= 1'b1;
        present <= 1'b0;
        changes <= '0;
      end else begin
        idle <= idle + 1'b1;
      end
    end
  end

endmodule
