`timescale 1ns / 1ps

module monitor_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode_request,
    input  logic [2:0] sa_request,
    input  logic [2:0] sb_request,
    input  logic       locked,
    input  logic       mon_cmp,

    output logic       mon_en,
    output logic       mode,
    output logic [2:0] sa,
    output logic [2:0] sb,
    output logic [7:0] mon_code,
    output logic       mon_clk,
    output logic       busy,
    output logic [7:0] result
);

  localparam int unsigned STEP_CYCLES = 64;
  localparam int unsigned CLOCK_CYCLE = STEP_CYCLES - 4;

  logic [5:0] timer;
  logic [2:0] bit_index;
  logic cmp_seen;

  sync2 cmp_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(mon_cmp),
      .q(cmp_seen)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer <= '0;
      bit_index <= '0;
      mon_en <= 1'b0;
      mode <= 1'b0;
      sa <= '0;
      sb <= '0;
      mon_code <= '0;
      mon_clk <= 1'b0;
      busy <= 1'b0;
      result <= '0;
    end else begin
      mon_clk <= busy && timer == 6'(CLOCK_CYCLE);

      if (!busy) begin
        if (start && locked) begin
          busy <= 1'b1;
          mon_en <= 1'b1;
          mode <= mode_request;
          sa <= sa_request;
          sb <= sb_request;
          mon_code <= 8'h80;
          bit_index <= 3'd7;
          timer <= '0;
        end
      end else if (!locked) begin
        busy <= 1'b0;
        mon_en <= 1'b0;
        mon_clk <= 1'b0;
      end else begin
        timer <= timer + 1'b1;
        if (timer == 6'(STEP_CYCLES - 1)) begin
          // the comparator reads high while the averaged edge latch is above the ladder,
          // so the trial bit is kept
          if (!cmp_seen) mon_code[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            busy <= 1'b0;
            mon_en <= 1'b0;
            result <= cmp_seen ? mon_code : mon_code & ~8'h01;
          end else begin
            mon_code[bit_index-1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
          end
        end
      end
    end
  end

endmodule
