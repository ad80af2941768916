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
  localparam logic [7:0] COUNT_LOW = 8'd26;
  localparam logic [7:0] COUNT_HIGH = 8'd38;

  logic [9:0] timer;
  logic [7:0] count_start;
  logic [7:0] count;
  logic [2:0] step;
  logic [4:0] code;
  logic [4:0] trial;
  logic [7:0] count_this;
  logic [7:0] count_slower;
  logic restarting;
  logic restarted;
  logic retried;
  logic [2:0] ratio_request;
  logic ratio_write;
  logic detect_run;
  logic detect_locked;
  logic detect_last;
  logic missing_last;
  logic lock_event;
  logic slower_wins;
  logic [4:0] winner;
  logic [7:0] winner_count;

  assign count = fb_count - count_start;
  assign ratio_write = ratio_code != ratio_request;
  assign lock_event = locked && ((detect_last && !detect_locked) || (ref_missing && !missing_last));
  assign slower_wins = code != 5'd31 && distance(count_slower) < distance(count_this);
  assign winner = slower_wins ? code + 1'b1 : code;
  assign winner_count = slower_wins ? count_slower : count_this;

  function automatic logic [7:0] distance(input logic [7:0] value);
    return value > TARGET ? value - TARGET : TARGET - value;
  endfunction

  lock_detect detector (
      .clk(clk),
      .rst_n(rst_n && detect_run),
      .wide(wide),
      .locked(detect_locked)
  );

  // trial band: the bits kept so far and the bit under test, then c and c + 1
  always_comb begin
    case (step)
      3'd0, 3'd1, 3'd2, 3'd3, 3'd4: trial = code | (5'b10000 >> step);
      3'd5: trial = code;
      default: trial = code + 1'b1;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      count_start <= '0;
      step <= '0;
      code <= '0;
      count_this <= '0;
      count_slower <= '0;
      restarting <= 1'b0;
      restarted <= 1'b0;
      retried <= 1'b0;
      ratio_request <= '0;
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

      if (!enable) begin
        state <= OFF;
        timer <= '0;
        restarting <= 1'b0;
        restarted <= 1'b0;
        retried <= 1'b0;
        detect_run <= 1'b0;
        locked <= 1'b0;
      end else if (ratio_write && state != OFF && state != BIAS && state != FAIL) begin
        // new ratio: back to PRESET, with no loss of lock
        state <= PRESET;
        timer <= '0;
        restarting <= 1'b0;
        retried <= 1'b0;
        detect_run <= 1'b0;
        locked <= 1'b0;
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
          end else begin
            if (timer == SETTLE_CYCLES) count_start <= fb_count;
            if (timer == PRESET_CYCLES - 1'b1) begin
              timer <= '0;
              if (count == 0) begin
                // a latched ring gets one restart before the part is failed
                if (restarted) begin
                  state <= FAIL;
                  cal_failed <= 1'b1;
                end else begin
                  restarted <= 1'b1;
                  restarting <= 1'b1;
                end
              end else if (band_force) begin
                state <= ACQUIRE;
                detect_run <= 1'b1;
              end else begin
                state <= SEARCH;
                step <= '0;
                code <= '0;
              end
            end
          end

          SEARCH:
          if (step == 3'd7) begin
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
          end else begin
            if (timer == SETTLE_CYCLES) count_start <= fb_count;
            if (timer == SETTLE_CYCLES + COUNT_CYCLES) begin
              timer <= '0;
              step <= step + 1'b1;
              if (step < 3'd5) begin
                // above the target the band is too fast, so its capacitor bit stays set
                if (count > TARGET) code <= trial;
              end else if (step == 3'd5) begin
                count_this <= count;
                if (code == 5'd31) step <= 3'd7;
              end else begin
                count_slower <= count;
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
      else if (band_force) band <= band_override;
      else band <= band_result;
      if (state == PRESET) ratio <= ratio_request;
    end
  end

endmodule
