`timescale 1ns / 1ps

module lock_detect #(
    parameter int unsigned ASSERT_CYCLES = 64,
    parameter int unsigned DROP_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wide,
    output logic locked
);

  localparam int unsigned WIDTH = $clog2(ASSERT_CYCLES);

  // consecutive cycles of the level that would change the lock state
  logic [WIDTH-1:0] run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= '0;
      locked <= 1'b0;
    end else if (locked) begin
      if (!wide) begin
        run <= '0;
      end else if (run == WIDTH'(DROP_CYCLES - 1)) begin
        run <= '0;
        locked <= 1'b0;
      end else begin
        run <= run + 1'b1;
      end
    end else begin
      if (wide) begin
        run <= '0;
      end else if (run == WIDTH'(ASSERT_CYCLES - 1)) begin
        run <= '0;
        locked <= 1'b1;
      end else begin
        run <= run + 1'b1;
      end
    end
  end

endmodule
