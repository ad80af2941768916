`timescale 1ns / 1ps

module reset_tb;

  logic clk_ref = 1'b0;
  logic pclk = 1'b0;
  logic rst_n;
  logic [7:0] prdata;
  logic pready;
  logic pslverr;
  logic en_bias;
  logic en_ring;
  logic rstn;
  logic preset;
  logic [4:0] band;
  logic [2:0] ratio;
  logic mon_en;
  logic mode;
  logic [2:0] sa;
  logic [2:0] sb;
  logic [7:0] mon_code;
  logic mon_clk;
  logic locked;
  int unknown = 0;

  laoquad_ctrl dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .pclk(pclk),
      .psel(1'b0),
      .penable(1'b0),
      .pwrite(1'b0),
      .paddr(3'h0),
      .pwdata(8'h00),
      .prdata(prdata),
      .pready(pready),
      .pslverr(pslverr),
      .fb(1'b0),
      .wide(1'b0),
      .mon_cmp(1'b0),
      .en_bias(en_bias),
      .en_ring(en_ring),
      .rstn(rstn),
      .preset(preset),
      .band(band),
      .ratio(ratio),
      .mon_en(mon_en),
      .mode(mode),
      .sa(sa),
      .sb(sb),
      .mon_code(mon_code),
      .mon_clk(mon_clk),
      .locked(locked)
  );

  always #10 clk_ref = ~clk_ref;
  always #6.5 pclk = ~pclk;

  task automatic count(input string moment);
    logic [48:0] outputs;
    outputs = {prdata, pready, pslverr, en_bias, en_ring, rstn, preset, band, ratio, mon_en, mode, sa, sb,
               mon_code, mon_clk, locked};
    for (int index = 0; index < $bits(outputs); index++) if ($isunknown(outputs[index])) unknown++;
    if ($isunknown(outputs)) $display("unknown outputs %s: %b", moment, outputs);
  endtask

  // fb is never clocked, so its domain must rely on its asynchronous reset alone
  initial begin
    // +no_reset leaves the reset released from time 0, to show that unknowns are counted
    rst_n = $test$plusargs("no_reset") ? 1'b1 : 1'b0;
    #1;
    count("in reset");
    #200;
    rst_n = 1'b1;
    #400;
    count("after reset");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
