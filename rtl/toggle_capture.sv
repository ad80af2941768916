`timescale 1ns / 1ps

module toggle_capture #(
    parameter int unsigned WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             toggle,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q,
    output logic             strobe
);

  logic toggle_seen;
  logic toggle_late;
  logic toggle_last;
  logic [WIDTH-1:0] data_seen;

  sync2 toggle_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(toggle),
      .q(toggle_seen)
  );

  sync2 #(
      .WIDTH(WIDTH)
  ) data_sync (
      .clk(clk),
      .rst_n(rst_n),
      .d(d),
      .q(data_seen)
  );

  // the data is taken one cycle after the toggle is seen, so that every data bit has
  // settled through its own synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_late <= 1'b0;
      toggle_last <= 1'b0;
      q <= '0;
      strobe <= 1'b0;
    end else begin
      toggle_late <= toggle_seen;
      toggle_last <= toggle_late;
      strobe <= toggle_late != toggle_last;
      if (toggle_late != toggle_last) q <= data_seen;
    end
  end

endmodule
