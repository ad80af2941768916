`timescale 1ns / 1ps

module apb_regs (
    input  logic       pclk,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,

    // control fields
    output logic       enable,
    output logic       auto_relock,
    output logic [2:0] ratio_code,
    output logic [4:0] band_override,
    output logic       band_force,
    output logic       mon_toggle,
    output logic       mon_mode,
    output logic [2:0] mon_sa,
    output logic [2:0] mon_sb,

    // status from the reference and fb domains
    input  logic       seq_locked,
    input  logic       ref_missing,
    input  logic       ref_timeout,
    input  logic       ref_present,
    input  logic       lol_toggle,
    input  logic       search_done,
    input  logic       cal_failed,
    input  logic       mon_busy,
    input  logic [4:0] band_result,
    input  logic [7:0] mon_result,

    output logic       locked
);

  localparam logic [2:0] CTRL = 3'h0;
  localparam logic [2:0] BAND = 3'h1;
  localparam logic [2:0] STATUS = 3'h2;
  localparam logic [2:0] MONCTRL = 3'h3;
  localparam logic [2:0] MONRESULT = 3'h4;

  localparam logic [2:0] RATIO_CODES = 3'd5;

  logic write;
  logic seq_locked_seen;
  logic missing_seen;
  logic missing_last;
  logic timeout_last;
  logic lol_seen;
  logic lol_last;
  logic search_done_seen;
  logic cal_failed_seen;
  logic mon_busy_seen;
  logic loss_of_lock;
  logic ref_lost;
  logic bad_ratio;
  logic [4:0] band_shown;
  logic [7:0] result_shown;

  assign pready = 1'b1;
  assign pslverr = psel && penable && paddr > MONRESULT;
  assign write = psel && penable && pwrite;

  // status crossings
  sync2 #(
      .WIDTH(6)
  ) status_sync (
      .clk(pclk),
      .rst_n(rst_n),
      .d({seq_locked, ref_missing, lol_toggle, search_done, cal_failed, mon_busy}),
      .q({seq_locked_seen, missing_seen, lol_seen, search_done_seen, cal_failed_seen, mon_busy_seen})
  );

  // lock is one flop on pclk, fed by synchronised inputs, so that a stopped reference or a
  // stopped fb still clears it
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) locked <= 1'b0;
    else locked <= seq_locked_seen && !missing_seen && ref_present;
  end

  stable_capture #(
      .WIDTH(13)
  ) result_capture (
      .clk(pclk),
      .rst_n(rst_n),
      .d({band_result, mon_result}),
      .q({band_shown, result_shown})
  );

  // control registers
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      auto_relock <= 1'b0;
      ratio_code <= '0;
      band_override <= '0;
      band_force <= 1'b0;
      mon_toggle <= 1'b0;
      mon_mode <= 1'b0;
      mon_sa <= '0;
      mon_sb <= '0;
    end else if (write) begin
      case (paddr)
        CTRL: begin
          enable <= pwdata[0];
          auto_relock <= pwdata[1];
          if (pwdata[4:2] < RATIO_CODES) ratio_code <= pwdata[4:2];
        end
        BAND: begin
          band_override <= pwdata[4:0];
          band_force <= pwdata[7];
        end
        MONCTRL: begin
          mon_toggle <= mon_toggle ^ pwdata[0];
          mon_mode <= pwdata[1];
          mon_sa <= pwdata[4:2];
          mon_sb <= pwdata[7:5];
        end
        default: ;
      endcase
    end
  end

  // sticky flags; a set in the same cycle wins over a write-one clear
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      missing_last <= 1'b0;
      timeout_last <= 1'b0;
      lol_last <= 1'b0;
      loss_of_lock <= 1'b0;
      ref_lost <= 1'b0;
      bad_ratio <= 1'b0;
    end else begin
      missing_last <= missing_seen;
      timeout_last <= ref_timeout;
      lol_last <= lol_seen;

      if ((lol_seen != lol_last) || (missing_seen && !missing_last && seq_locked_seen))
        loss_of_lock <= 1'b1;
      else if (write && paddr == STATUS && pwdata[1]) loss_of_lock <= 1'b0;

      if ((missing_seen && !missing_last) || (ref_timeout && !timeout_last)) ref_lost <= 1'b1;
      else if (write && paddr == STATUS && pwdata[2]) ref_lost <= 1'b0;

      if (write && paddr == CTRL && pwdata[4:2] >= RATIO_CODES) bad_ratio <= 1'b1;
      else if (write && paddr == STATUS && pwdata[5]) bad_ratio <= 1'b0;
    end
  end

  // read mux
  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        CTRL: prdata = {3'b000, ratio_code, auto_relock, enable};
        BAND: prdata = {band_force, 2'b00, band_force ? band_override : band_shown};
        STATUS:
        prdata = {
          ref_present,
          mon_busy_seen,
          bad_ratio,
          cal_failed_seen,
          search_done_seen,
          ref_lost,
          loss_of_lock,
          locked
        };
        MONCTRL: prdata = {mon_sb, mon_sa, mon_mode, 1'b0};
        MONRESULT: prdata = result_shown;
        default: prdata = '0;
      endcase
    end
  end

endmodule
