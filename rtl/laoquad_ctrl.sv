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

  logic enable_bus;
  logic auto_relock_bus;
  logic [2:0] ratio_bus;
  logic [4:0] band_override_bus;
  logic band_force_bus;
  logic mon_toggle;
  logic mon_mode_bus;
  logic [2:0] mon_sa_bus;
  logic [2:0] mon_sb_bus;

  logic enable;
  logic auto_relock;
  logic [2:0] ratio_code;
  logic [4:0] band_override;
  logic band_force;
  logic mon_start_seen;
  logic [1:0] start_delay;
  logic mon_start;
  logic mon_mode;
  logic [2:0] mon_sa;
  logic [2:0] mon_sb;

  logic [7:0] fb_gray;
  logic [7:0] fb_gray_seen;
  logic [7:0] fb_count;
  logic wide_seen;
  logic [3:0] ref_count;
  logic [3:0] ref_gray;
  logic ref_missing;
  logic missing_seen;
  logic ref_timeout;
  logic ref_present;

  logic seq_locked;
  logic search_done;
  logic cal_failed;
  logic lol_toggle;
  logic [4:0] band_result;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [2:0] state;
  /* verilator lint_on UNUSEDSIGNAL */
  logic mon_busy;
  logic [7:0] mon_result;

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

  // the fb domain is held in reset while the ring is off. en_ring is a flop of the reference
  // domain, cleared at once with it by rst_n, so no gate stands in front of this reset
  reset_sync fb_reset (
      .clk(fb),
      .rst_n(en_ring),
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
      .enable(enable_bus),
      .auto_relock(auto_relock_bus),
      .ratio_code(ratio_bus),
      .band_override(band_override_bus),
      .band_force(band_force_bus),
      .mon_toggle(mon_toggle),
      .mon_mode(mon_mode_bus),
      .mon_sa(mon_sa_bus),
      .mon_sb(mon_sb_bus),
      .seq_locked(seq_locked),
      .ref_missing(ref_missing),
      .ref_timeout(ref_timeout),
      .ref_present(ref_present),
      .lol_toggle(lol_toggle),
      .search_done(search_done),
      .cal_failed(cal_failed),
      .mon_busy(mon_busy),
      .band_result(band_result),
      .mon_result(mon_result),
      .locked(locked)
  );

  // control fields into the reference domain
  stable_capture #(
      .WIDTH(18)
  ) control_capture (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .d({
        enable_bus,
        auto_relock_bus,
        ratio_bus,
        band_force_bus,
        band_override_bus,
        mon_mode_bus,
        mon_sa_bus,
        mon_sb_bus
      }),
      .q({enable, auto_relock, ratio_code, band_force, band_override, mon_mode, mon_sa, mon_sb})
  );

  // a start is an event, so it crosses as a toggle; starts closer than a few reference
  // cycles can merge, which is harmless because a conversion takes 512 cycles
  toggle_sync monitor_start (
      .clk(clk_ref),
      .rst_n(ref_rst_n),
      .toggle(mon_toggle),
      .strobe(mon_start_seen)
  );

  // the start waits two cycles for its fields, which cross through a stable capture
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) start_delay <= '0;
    else start_delay <= {start_delay[0], mon_start_seen};
  end

  assign mon_start = start_delay[1];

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

  // the reference count moves on the falling edge, because in lock the fb edges that sample
  // it sit on the rising reference edges, where a sample could see a change in either cycle
  always_ff @(negedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count <= '0;
      ref_gray <= '0;
    end else begin
      ref_count <= ref_count + 1'b1;
      ref_gray <= (ref_count + 1'b1) ^ ((ref_count + 1'b1) >> 1);
    end
  end

  /* verilator lint_off PINCONNECTEMPTY */
  ref_watch fb_watch (
      .clk(fb),
      .rst_n(fb_rst_n),
      .ref_gray(ref_gray),
      .missing(ref_missing),
      .present()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // fb is held while the ring is off, so the bus clock also watches the reference, from reset
  ref_watch #(
      .IDLE_CYCLES(16),
      .ARMED(1'b1)
  ) bus_watch (
      .clk(pclk),
      .rst_n(bus_rst_n),
      .ref_gray(ref_gray),
      .missing(ref_timeout),
      .present(ref_present)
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
      .result(mon_result)
  );

endmodule
