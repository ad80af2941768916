`timescale 1ns / 1ps

module search_tb;

  localparam logic [2:0] PRESET = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] FAIL = 3'd6;
  localparam int SETTLE_CYCLES = 2;
  localparam int PATTERNS = 128;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0] fb_count = '0;
  logic en_bias;
  logic en_ring;
  logic rstn;
  logic preset;
  logic [4:0] band;
  logic [2:0] ratio;
  logic locked;
  logic search_done;
  logic cal_failed;
  logic lol_toggle;
  logic [4:0] band_result;
  logic [2:0] state;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(1'b1),
      .auto_relock(1'b0),
      .ratio_code(3'd0),
      .band_override(5'd0),
      .band_force(1'b0),
      .fb_count(fb_count),
      .wide(1'b1),
      .ref_missing(1'b0),
      .en_bias(en_bias),
      .en_ring(en_ring),
      .rstn(rstn),
      .preset(preset),
      .band(band),
      .ratio(ratio),
      .locked(locked),
      .search_done(search_done),
      .cal_failed(cal_failed),
      .lol_toggle(lol_toggle),
      .band_result(band_result),
      .state(state)
  );

  always #10 clk = ~clk;

  real counts[32];

  // a count read over a window of y fb periods, one low or one high of what is possible
  function automatic int reading(input real y, input bit high);
    if (y <= 0.0) return 0;
    if (high) return int'($floor(y)) + 1;
    return int'($ceil(y)) - 1;
  endfunction

  // one search from reset; window w after the preset's own reads high when bit w - 1 of the
  // pattern is set. The window start is the cycle in which the sequencer takes its first sample.
  task automatic search(input int table_index, input int pattern);
    real phase;
    real start;
    int base;
    int value;
    int window;
    int cycle;
    bit high;
    phase = 0.0;
    start = 0.0;
    base = 0;
    value = 0;
    window = -1;
    high = 1'b0;
    fb_count = '0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (cycle = 0; cycle < 4000; cycle++) begin
      @(negedge clk);
      if (state == ACQUIRE || state == FAIL) break;
      if (en_ring) phase += counts[band] / 32.0;
      value = base + reading(phase - start, high);
      if (dut.timer == SETTLE_CYCLES && (state == PRESET || state == SEARCH)) begin
        window++;
        base = value;
        start = phase;
        high = window > 0 && pattern[window-1];
      end
      fb_count = 8'(value);
    end
    $display("search %0d %0d %0d %0d %0d", table_index, pattern, band_result, cal_failed, cycle);
  endtask

  initial begin
    string path;
    int file;
    int table_index;
    int found;
    if (!$value$plusargs("tables=%s", path)) $fatal(1, "missing parameter tables");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    table_index = 0;
    while ($fscanf(file, "%f", counts[0]) == 1) begin
      found = 1;
      for (int code = 1; code < 32; code++) found += $fscanf(file, "%f", counts[code]) == 1;
      if (found != 32) $fatal(1, "table %0d holds %0d counts, not 32", table_index, found);
      for (int pattern = 0; pattern < PATTERNS; pattern++) search(table_index, pattern);
      table_index++;
    end
    $fclose(file);
    $display("tables = %0d", table_index);
    $finish;
  end

endmodule
