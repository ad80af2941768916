`timescale 1ns / 1ps

module laoquad_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,

    // register bus
    input  logic       pclk,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,

    // analog ip
    input  logic       fb,
    input  logic       wide,
    input  logic       mon_cmp,
    output logic       en_bias,
    output logic       en_ring,
    output logic       rstn,
    output logic       preset,
    output logic [4:0] band,
    output logic [2:0] ratio,
    output logic       mon_en,
    output logic       mode,
    output logic [2:0] sa,
    output logic [2:0] sb,
    output logic [7:0] mon_code,
    output logic       mon_clk,
    output logic       locked
);

  logic ref_rst_n;
  logic bus_rst_n;
  logic fb_rst_n;

  logic ctrl_toggle;
  logic enable_bus;
  logic auto_relock_bus;
  logic [2:0] ratio_bus;
  logic band_toggle;
  logic [4:0] band_override_bus;
  logic band_force_bus;
  logic mon_toggle;
  logic mon_mode_bus;
  logic [2:0] mon_sa_bus;
  logic [2:0] mon_sb_bus;

  logic ctrl_strobe;
  logic enable;
  logic auto_relock;
  logic [2:0] ratio_code;
  logic [4:0] band_override;
  logic band_force;
  logic mon_start;
  logic mon_mode;
  logic [2:0] mon_sa;
  logic [2:0] mon_sb;

  logic [7:0] fb_gray;
  logic [7:0] fb_gray_seen;
  logic [7:0] fb_count;
  logic wide_seen;
  logic ref_toggle;
  logic ref_missing;
  logic missing_seen;

  logic seq_locked;
  logic search_done;
  logic cal_failed;
  logic lol_toggle;
  logic [4:0] band_result;
  logic band_strobe;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [2:0] state;
  logic band_strobe_unused;
  /* verilator lint_on UNUSEDSIGNAL */
  logic mon_busy;
  logic [7:0] mon_result;
  logic mon_strobe;
  logic result_toggle;

  // resets, asserted at once and released on each domain's own clock
  reset_sync ref_reset (
      .clk(clk_ref),
      .rst_n(rst_n),
      .rst_n_sync(ref_rst_n)
  );

  reset_sync bus_reset (
      .clk(pclk),
      .rst_n(rst_n),
      .rst_n_sync(bus_rst_n)
  );

  // the fb domain is held in reset while the ring is off
  reset_sync fb_reset (
      .clk(fb),
      .rst_n(rst_n && en_ring),
      .rst_n_sync(fb_rst_n)
  );

  apb_regs registers (
      .pclk(pclk),
      .rst_n(bus_rst_n),
      .psel(psel),
      .penable(penable),
      .pwrite(pwrite),
      .paddr(paddr),
      .pwdata(pwdata),
      .prdata(prdata),
      .pready(pready),
      .pslverr(pslverr),
      .ctrl_toggle(ctrl_toggle),
      .enable(enable_bus),
      .auto_relock(auto_relock_bus),
      .ratio_code(ratio_bus),
      .band_toggle(band_toggle),
      .band_override(band_override_bus),
      .band_force(band_force_bus),
      .mon_toggle(mon_toggle),
      .mon_mode(mon_mode_bus),
      .mon_sa(mon_sa_bus),
      .mon_sb(mon_sb_bus),
      .locked(locked),
      .seq_locked(seq_locked),
      .ref_missing(ref_missing),
      .lol_toggle(lol_toggle),
      .search_done(search_done),
      .cal_failed(cal_failed),
      .mon_busy(mon_busy),
      .result_toggle(result_toggle),
      .band_result(band_result),
      .mon_result(mon_result)
  );

  // control fields into the reference domain
  toggle_capture #(
      .WIDTH(5)
  ) ctrl_capture (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .toggle(ctrl_toggle),
      .d({enable_bus, auto_relock_bus, ratio_bus}),
      .q({enable, auto_relock, ratio_code}),
      .strobe(ctrl_strobe)
  );

  toggle_capture #(
      .WIDTH(6)
  ) band_capture (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .toggle(band_toggle),
      .d({band_force_bus, band_override_bus}),
      .q({band_force, band_override}),
      .strobe(band_strobe_unused)
  );

  toggle_capture #(
      .WIDTH(7)
  ) monitor_capture (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .toggle(mon_toggle),
      .d({mon_mode_bus, mon_sa_bus, mon_sb_bus}),
      .q({mon_mode, mon_sa, mon_sb}),
      .strobe(mon_start)
  );

  // fb count and reference watch
  fb_counter counter (
      .fb(fb),
      .rst_n(fb_rst_n),
      .gray(fb_gray)
  );

  sync2 #(
      .WIDTH(8)
  ) gray_sync (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .d(fb_gray),
      .q(fb_gray_seen)
  );

  always_comb begin
    for (int index = 0; index < 8; index++) fb_count[index] = ^(fb_gray_seen >> index);
  end

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else ref_toggle <= ~ref_toggle;
  end

  ref_watch watch (
      .fb(fb),
      .rst_n(fb_rst_n),
      .ref_toggle(ref_toggle),
      .missing(ref_missing)
  );

  sync2 #(
      .WIDTH(2)
  ) ref_side_sync (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .d({wide, ref_missing}),
      .q({wide_seen, missing_seen})
  );

  sequencer control (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .enable(enable),
      .auto_relock(auto_relock),
      .ratio_code(ratio_code),
      .ctrl_strobe(ctrl_strobe),
      .band_override(band_override),
      .band_force(band_force),
      .fb_count(fb_count),
      .wide(wide_seen),
      .ref_missing(missing_seen),
      .en_bias(en_bias),
      .en_ring(en_ring),
      .rstn(rstn),
      .preset(preset),
      .band(band),
      .ratio(ratio),
      .locked(seq_locked),
      .search_done(search_done),
      .cal_failed(cal_failed),
      .lol_toggle(lol_toggle),
      .band_result(band_result),
      .result_strobe(band_strobe),
      .state(state)
  );

  monitor_seq monitor (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .start(mon_start),
      .mode_request(mon_mode),
      .sa_request(mon_sa),
      .sb_request(mon_sb),
      .locked(seq_locked),
      .mon_cmp(mon_cmp),
      .mon_en(mon_en),
      .mode(mode),
      .sa(sa),
      .sb(sb),
      .mon_code(mon_code),
      .mon_clk(mon_clk),
      .busy(mon_busy),
      .result(mon_result),
      .result_strobe(mon_strobe)
  );

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) result_toggle <= 1'b0;
    else if (band_strobe || mon_strobe) result_toggle <= ~result_toggle;
  end

  // a missing reference clears lock at once, without waiting for the reference domain
  assign locked = seq_locked && !ref_missing;

endmodule
