`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic [2:0] ratio_code,
    input  logic [4:0] band_override,
    input  logic       band_force,
    input  logic [7:0] fb_count,
    input  logic       wide,
    input  logic       ref_missing,

    output logic       en_bias,
    output logic       en_ring,
    output logic       rstn,
    output logic       preset,
    output logic [4:0] band,
    output logic [2:0] ratio,
    output logic       locked,
    output logic       search_done,
    output logic       cal_failed,
    output logic       lol_toggle,
    output logic [4:0] band_result,
    output logic [2:0] state
);

  localparam logic [2:0] OFF = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] PRESET = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCK = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;

  localparam logic [9:0] BIAS_CYCLES = 10'd64;
  localparam logic [9:0] PRESET_CYCLES = 10'd32;
  localparam logic [9:0] RESTART_CYCLES = 10'd4;
  localparam logic [9:0] SETTLE_CYCLES = 10'd2;
  localparam logic [9:0] COUNT_CYCLES = 10'd32;
  localparam logic [9:0] ACQUIRE_CYCLES = 10'd512;
  localparam logic [7:0] TARGET = 8'd32;

  // counts kept for the final comparison are on the 64-cycle scale
  localparam logic [8:0] TARGET_LONG = 9'd64;
  localparam logic [8:0] COUNT_LOW = 9'd52;
  localparam logic [8:0] COUNT_HIGH = 9'd76;

  localparam logic [2:0] LAST_BIT = 3'd4;
  localparam logic [2:0] ZERO_STEP = 3'd5;
  localparam logic [2:0] DECIDE = 3'd6;

  logic [9:0] timer;
  logic [7:0] fb_last;
  logic [7:0] fb_step;
  logic [8:0] count_sum;
  logic [7:0] count;
  logic [7:0] count_now;
  logic count_clear;
  logic long_count;
  logic window_end;
  logic near_target;
  logic [8:0] scaled;
  logic [2:0] step;
  logic [4:0] code;
  logic [4:0] trial;
  logic [8:0] count_kept;
  logic [8:0] count_dropped;
  logic restarting;
  logic restarted;
  logic retried;
  logic [2:0] ratio_request;
  logic force_request;
  logic [4:0] override_request;
  logic forced;
  logic [4:0] forced_band;
  logic ratio_write;
  logic band_write;
  logic detect_run;
  logic detect_locked;
  logic detect_last;
  logic missing_last;
  logic lock_event;
  logic slower_wins;
  logic [4:0] winner;
  logic [8:0] winner_count;

  // fb counts accumulate the per-cycle step and saturate, so a fast fb never wraps into range
  assign fb_step = fb_count - fb_last;
  assign count_sum = {1'b0, count} + {1'b0, fb_step};
  assign count_now = count_sum[8] ? 8'hff : count_sum[7:0];
  assign count_clear = timer == SETTLE_CYCLES;
  assign window_end = timer == SETTLE_CYCLES + (long_count ? 2 * COUNT_CYCLES : COUNT_CYCLES);
  assign near_target = count_now >= TARGET - 1'b1 && count_now <= TARGET + 1'b1;
  assign scaled = long_count ? {1'b0, count_now} : {count_now, 1'b0};

  assign ratio_write = ratio_code != ratio_request;
  assign band_write = band_force != force_request || (band_force && band_override != override_request);
  assign lock_event = locked && ((detect_last && !detect_locked) || (ref_missing && !missing_last));
  assign slower_wins = code != 5'd31 && distance(count_dropped) < distance(count_kept);
  assign winner = slower_wins ? code + 1'b1 : code;
  assign winner_count = slower_wins ? count_dropped : count_kept;

  function automatic logic [8:0] distance(input logic [8:0] value);
    return value > TARGET_LONG ? value - TARGET_LONG : TARGET_LONG - value;
  endfunction

  // the detector's reset is the detect_run flop alone, so no gate can glitch it
  lock_detect detector (
      .clk(clk),
      .rst_n(detect_run),
      .wide(wide),
      .locked(detect_locked)
  );

  // trial band: the bits kept so far and the bit under test
  always_comb begin
    if (step <= LAST_BIT) trial = code | (5'b10000 >> step);
    else trial = code;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_last <= '0;
      count <= '0;
    end else begin
      fb_last <= fb_count;
      count <= count_clear ? '0 : count_now;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      long_count <= 1'b0;
      step <= '0;
      code <= '0;
      count_kept <= '0;
      count_dropped <= '0;
      restarting <= 1'b0;
      restarted <= 1'b0;
      retried <= 1'b0;
      ratio_request <= '0;
      force_request <= 1'b0;
      override_request <= '0;
      forced <= 1'b0;
      forced_band <= '0;
      detect_run <= 1'b0;
      detect_last <= 1'b0;
      missing_last <= 1'b0;
      locked <= 1'b0;
      search_done <= 1'b0;
      cal_failed <= 1'b0;
      lol_toggle <= 1'b0;
      band_result <= '0;
    end else begin
      timer <= timer + 1'b1;
      detect_last <= detect_locked;
      missing_last <= ref_missing;
      ratio_request <= ratio_code;
      force_request <= band_force;
      override_request <= band_override;
      if (state == PRESET) begin
        forced <= force_request;
        forced_band <= override_request;
      end

      if (!enable) begin
        state <= OFF;
        timer <= '0;
        restarting <= 1'b0;
        restarted <= 1'b0;
        retried <= 1'b0;
        detect_run <= 1'b0;
        locked <= 1'b0;
      end else if ((ratio_write || band_write) && state != OFF && state != BIAS && state != FAIL) begin
        // new ratio or band: back to PRESET, with no loss of lock
        state <= PRESET;
        timer <= '0;
        long_count <= 1'b0;
        restarting <= 1'b0;
        retried <= 1'b0;
        detect_run <= 1'b0;
        locked <= 1'b0;
        search_done <= 1'b0;
      end else if (ref_missing && (state == PRESET || state == SEARCH || state == ACQUIRE)) begin
        // a reference gap spoils the count in progress, so PRESET starts again once it is back
        state <= PRESET;
        timer <= '0;
        long_count <= 1'b0;
        detect_run <= 1'b0;
        search_done <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= '0;
            search_done <= 1'b0;
            cal_failed <= 1'b0;
          end

          BIAS:
          if (timer == BIAS_CYCLES - 1'b1) begin
            state <= PRESET;
            timer <= '0;
          end

          PRESET:
          if (restarting) begin
            if (timer == RESTART_CYCLES - 1'b1) begin
              restarting <= 1'b0;
              timer <= '0;
            end
          end else if (timer == PRESET_CYCLES - 1'b1) begin
            timer <= '0;
            if (count_now == 0) begin
              // a latched ring gets one restart before the part is failed
              if (restarted) begin
                state <= FAIL;
                cal_failed <= 1'b1;
              end else begin
                restarted <= 1'b1;
                restarting <= 1'b1;
              end
            end else if (forced) begin
              state <= ACQUIRE;
              detect_run <= 1'b1;
            end else begin
              state <= SEARCH;
              step <= '0;
              code <= '0;
            end
          end

          SEARCH:
          if (step == DECIDE) begin
            timer <= '0;
            step <= '0;
            band_result <= winner;
            search_done <= 1'b1;
            if (winner_count < COUNT_LOW || winner_count > COUNT_HIGH) begin
              state <= FAIL;
              cal_failed <= 1'b1;
            end else begin
              state <= ACQUIRE;
              detect_run <= 1'b1;
            end
          end else if (window_end) begin
            if (!long_count && near_target) begin
              // within one count of the target, the same count runs on to 64 cycles
              long_count <= 1'b1;
            end else begin
              timer <= '0;
              long_count <= 1'b0;
              if (step == ZERO_STEP) begin
                count_kept <= scaled;
                step <= DECIDE;
              end else if (scaled > TARGET_LONG) begin
                // above the target the band is too fast, so its capacitor bit stays set
                code <= trial;
                count_kept <= scaled;
                step <= step == LAST_BIT ? DECIDE : step + 1'b1;
              end else begin
                count_dropped <= scaled;
                // band 0 is never a trial, so it is counted when no bit was kept
                if (step != LAST_BIT) step <= step + 1'b1;
                else step <= code == 0 ? ZERO_STEP : DECIDE;
              end
            end
          end

          ACQUIRE:
          if (detect_locked) begin
            state <= LOCK;
            locked <= 1'b1;
            retried <= 1'b0;
          end else if (timer == ACQUIRE_CYCLES - 1'b1) begin
            timer <= '0;
            detect_run <= 1'b0;
            if (retried) begin
              state <= FAIL;
              cal_failed <= 1'b1;
            end else begin
              state <= PRESET;
              retried <= 1'b1;
            end
          end

          LOCK: begin
            locked <= detect_locked;
            detect_run <= 1'b1;
            if (lock_event) begin
              lol_toggle <= ~lol_toggle;
              locked <= 1'b0;
              if (auto_relock) begin
                state <= PRESET;
                timer <= '0;
                detect_run <= 1'b0;
                search_done <= 1'b0;
              end else if (ref_missing) begin
                // restart the count, so that lock returns only after 64 clean cycles
                detect_run <= 1'b0;
              end
            end
          end

          FAIL: begin
            detect_run <= 1'b0;
            cal_failed <= 1'b1;
          end

          default: state <= OFF;
        endcase
      end
    end
  end

  // outputs to the analog blocks, registered so that they never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_bias <= 1'b0;
      en_ring <= 1'b0;
      rstn <= 1'b0;
      preset <= 1'b0;
      band <= '0;
      ratio <= '0;
    end else begin
      en_bias <= state != OFF && state != FAIL;
      en_ring <= (state == PRESET && !restarting) || state == SEARCH || state == ACQUIRE || state == LOCK;
      rstn <= (state == PRESET && !restarting) || state == SEARCH || state == ACQUIRE || state == LOCK;
      preset <= state == PRESET || state == SEARCH;
      if (state == SEARCH) band <= trial;
      else if (forced) band <= forced_band;
      else band <= band_result;
      if (state == PRESET) ratio <= ratio_request;
    end
  end

endmodule
