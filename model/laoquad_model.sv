`timescale 1ns / 1fs

module laoquad_model;

  import model_parameters::*;

  localparam logic [2:0] CTRL = 3'h0;
  localparam logic [2:0] BAND = 3'h1;
  localparam logic [2:0] STATUS = 3'h2;
  localparam logic [2:0] MONCTRL = 3'h3;
  localparam logic [2:0] MONRESULT = 3'h4;

  localparam logic [2:0] OFF = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] PRESET = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCK = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;

  localparam int FREQUENCY_WINDOW = 64;

  // clocks and bus
  logic clk_ref = 1'b0;
  logic pclk = 1'b0;
  logic rst_n;
  logic reference_on = 1'b0;
  real ref_period = 0.0;
  real pclk_period = 0.0;
  real fref;

  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [2:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic pready;
  logic pslverr;

  // logic outputs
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

  // analog nets, taken from the logic or, in the phase step, from the testbench
  logic direct = 1'b0;
  logic direct_en = 1'b0;
  logic direct_rstn = 1'b0;
  logic direct_pfd = 1'b0;
  logic [4:0] direct_band = '0;
  logic [2:0] direct_ratio = '0;

  logic a_en_bias;
  logic a_en_ring;
  logic a_rstn;
  logic a_preset;
  logic [4:0] a_band;
  logic [2:0] a_ratio;
  logic bias_ready;
  logic ring_out;
  logic fb;
  logic up;
  logic dn;
  logic wide;
  logic mon_cmp;
  logic stuck = 1'b0;
  logic disturb = 1'b0;
  real vctrl;
  real temperature;

  assign a_en_bias = direct ? direct_en : en_bias;
  assign a_en_ring = direct ? direct_en : en_ring;
  assign a_rstn = direct ? direct_rstn : rstn;
  assign a_preset = direct ? 1'b0 : preset;
  assign a_band = direct ? direct_band : band;
  assign a_ratio = direct ? direct_ratio : ratio;

  laoquad_ctrl dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .pclk(pclk),
      .psel(psel),
      .penable(penable),
      .pwrite(pwrite),
      .paddr(paddr),
      .pwdata(pwdata),
      .prdata(prdata),
      .pready(pready),
      .pslverr(pslverr),
      .fb(fb),
      .wide(wide || disturb),
      .mon_cmp(mon_cmp),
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

  bias_model bias (
      .en(a_en_bias),
      .ready(bias_ready)
  );

  ring_model ring (
      .en(a_en_ring),
      .bias_ready(bias_ready),
      .stuck(stuck),
      .band(a_band),
      .vctrl(vctrl),
      .temperature(temperature),
      .out(ring_out)
  );

  divider_model divider (
      .clk(ring_out),
      .rstn(a_rstn),
      .ratio(a_ratio),
      .fb(fb)
  );

  pfd_model pfd (
      .ref_clk(clk_ref),
      .fb(fb),
      .rstn(direct ? direct_pfd : a_rstn),
      .up(up),
      .dn(dn),
      .wide(wide)
  );

  pump_filter_model pump (
      .en(a_en_bias),
      .bias_ready(bias_ready),
      .preset(a_preset),
      .up(up),
      .dn(dn),
      .tick(ring_out),
      .vctrl(vctrl)
  );

  monitor_model monitor (
      .en(mon_en),
      .code(mon_code),
      .clk(mon_clk),
      .cmp(mon_cmp)
  );

  // clocks
  // the clocks wait for their periods, so that a missing parameter cannot spin them at time 0
  always begin
    wait (reference_on && ref_period > 0.0);
    clk_ref = 1'b1;
    #(ref_period / 2.0);
    clk_ref = 1'b0;
    #(ref_period / 2.0);
  end

  always begin
    wait (pclk_period > 0.0);
    #(pclk_period / 2.0);
    pclk = ~pclk;
  end

  // bus cycles
  task automatic bus_write(input logic [2:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  task automatic bus_read(input logic [2:0] address, output logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b0;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    data = prdata;
    psel <= 1'b0;
    penable <= 1'b0;
  endtask

  // history of the run
  int preset_entries = 0;
  int search_runs = 0;
  int acquire_runs = 0;
  int ring_restarts = 0;
  int checks_failed = 0;
  int assertions_failed = 0;
  real enable_time = -1.0;
  real lock_time = -1.0;
  logic [2:0] last_state = OFF;

  always @(dut.control.state) begin
    if (dut.control.state == PRESET && last_state != PRESET) preset_entries++;
    if (dut.control.state == SEARCH && last_state != SEARCH) search_runs++;
    if (dut.control.state == ACQUIRE && last_state != ACQUIRE) acquire_runs++;
    last_state = dut.control.state;
  end

  always @(posedge dut.control.restarting) ring_restarts++;

  always @(posedge locked) if (lock_time < 0.0 && enable_time >= 0.0) lock_time = $realtime;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      checks_failed++;
      $display("CHECK FAILED at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // assertions: band and ratio known, and lock only at the right frequency. The frequency is
  // judged over a window that ended DETECT_LATENCY cycles ago, because the detector needs 8 wide
  // cycles and its synchroniser to drop lock after a disturbance.
  localparam int DETECT_LATENCY = 16;
  localparam int HISTORY = FREQUENCY_WINDOW + DETECT_LATENCY + 1;
  int fb_edges = 0;
  real fb_last = 0.0;
  int edges_seen[HISTORY];
  real times_seen[HISTORY];
  int lock_held = 0;
  int filled = 0;
  int slot = 0;
  real frequency_error = 1.0;
  real judged_error;

  function automatic real average_error(input int newest);
    int oldest;
    oldest = (newest + HISTORY - FREQUENCY_WINDOW) % HISTORY;
    if (times_seen[newest] <= times_seen[oldest]) return 1.0;
    return (edges_seen[newest] - edges_seen[oldest]) / (times_seen[newest] - times_seen[oldest]) * 1e9 / fref
        - 1.0;
  endfunction

  always @(posedge fb) begin
    fb_edges++;
    fb_last = $realtime;
  end

  always @(posedge clk_ref) begin
    if (a_en_ring && (^{a_band, a_ratio}) === 1'bx) begin
      assertions_failed++;
      assertion_failed($sformatf("band %b or ratio %b unknown with the ring on", a_band, a_ratio));
    end
    if (a_ratio > 3'd4) begin
      assertions_failed++;
      assertion_failed($sformatf("ratio code %0d out of range", a_ratio));
    end

    slot = (slot + 1) % HISTORY;
    edges_seen[slot] = fb_edges;
    times_seen[slot] = fb_last;
    filled++;
    lock_held = locked && !direct ? lock_held + 1 : 0;
    if (filled > FREQUENCY_WINDOW) frequency_error = average_error(slot);
    if (lock_held >= HISTORY) begin
      judged_error = average_error((slot + HISTORY - DETECT_LATENCY) % HISTORY);
      if (judged_error > 1e-3 || judged_error < -1e-3) begin
        assertions_failed++;
        assertion_failed($sformatf("locked with fb %0.1f ppm from the reference", judged_error * 1e6));
      end
    end
  end

  // helpers for the cases
  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  task automatic wait_until(input real limit, input int target);
    while ($realtime < limit && dut.control.state != target[2:0]) #(1.0);
  endtask

  task automatic wait_lock(input real limit);
    while ($realtime < limit && !locked && dut.control.state != FAIL) #(1.0);
  endtask

  task automatic start(input int code, input int relock);
    bus_write(CTRL, {3'b000, code[2:0], relock[0], 1'b1});
    enable_time = $realtime;
  endtask

  task automatic report();
    logic [7:0] status;
    logic [7:0] band_read;
    bus_read(STATUS, status);
    bus_read(BAND, band_read);
    $display("locked = %0d", locked);
    // a run that never locked reports its whole time limit, so that no budget can pass on it
    if (lock_time < 0.0) $display("lock_time_us = %0.4f", need("limit_s") * 1e6);
    else $display("lock_time_us = %0.4f", (lock_time - enable_time) / 1e3);
    $display("band = %0d", band);
    $display("band_register = %0d", band_read[4:0]);
    $display("ratio = %0d", ratio);
    $display("state = %0d", dut.control.state);
    $display("status = %0d", status);
    $display("status_locked = %0d", status[0]);
    $display("loss_of_lock = %0d", status[1]);
    $display("reference_lost = %0d", status[2]);
    $display("search_done = %0d", status[3]);
    $display("calibration_failed = %0d", status[4]);
    $display("bad_ratio = %0d", status[5]);
    $display("reference_present = %0d", status[7]);
    $display("preset_entries = %0d", preset_entries);
    $display("search_runs = %0d", search_runs);
    $display("acquire_runs = %0d", acquire_runs);
    $display("ring_restarts = %0d", ring_restarts);
    $display("frequency_error_ppm = %0.2f", frequency_error * 1e6);
    $display("vctrl_v = %0.4f", vctrl);
  endtask

  // cases
  task automatic cold_start();
    real limit;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), need_int("auto_relock"));
    wait_lock(limit);
    if (locked) #(ns(need("hold_s")));
  endtask

  task automatic ratio_write();
    int code;
    real limit;
    code = need_int("ratio_code");
    limit = ns(need("limit_s"));
    start(code, 0);
    wait_until(limit, need_int("write_state"));
    check(dut.control.state == need_int("write_state"), "state for the write not reached");
    cycles(need_int("write_delay_cycles"));
    $display("write_state_seen = %0d", dut.control.state);
    bus_write(CTRL, {3'b000, 3'(need_int("new_ratio_code")), 2'b01});
    cycles(8);
    wait_lock(limit);
    if (locked) #(ns(need("hold_s")));
  endtask

  // a ratio written while disabled, or in FAIL, takes effect only with the next enable
  task automatic ratio_outside();
    int code;
    int new_code;
    real limit;
    code = need_int("ratio_code");
    new_code = need_int("new_ratio_code");
    limit = ns(need("limit_s"));
    if (need_int("write_state") == FAIL) begin
      stuck = 1'b1;
      start(code, 0);
      wait_until(limit, FAIL);
      stuck = 1'b0;
      $display("write_state_seen = %0d", dut.control.state);
      bus_write(CTRL, {3'b000, 3'(new_code), 2'b01});
      #(ns(need("hold_s")));
      check(dut.control.state == FAIL, "left FAIL without a new enable");
      bus_write(CTRL, {3'b000, 3'(new_code), 2'b00});
    end else begin
      $display("write_state_seen = %0d", dut.control.state);
      bus_write(CTRL, {3'b000, 3'(new_code), 2'b00});
      #(ns(need("hold_s")));
      check(dut.control.state == OFF && !en_bias, "started without enable");
    end
    cycles(8);
    lock_time = -1.0;
    start(new_code, 0);
    wait_lock(limit);
    if (locked) #(ns(need("hold_s")));
  endtask

  task automatic acquire_timeout();
    int disturbed;
    real limit;
    disturbed = need_int("disturbed_acquires");
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), 0);
    fork
      // a noisy phase detector holds wide high through the first acquisitions
      while ($realtime < limit) begin
        @(dut.control.state);
        #(1.0);
        disturb = dut.control.state == ACQUIRE && acquire_runs <= disturbed;
      end
      begin
        wait_lock(limit);
        if (locked) #(ns(need("hold_s")));
      end
    join_any
    disable fork;
    disturb = 1'b0;
  endtask

  task automatic lose_lock();
    real limit;
    logic [7:0] status;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), need_int("auto_relock"));
    wait_lock(limit);
    #(ns(need("hold_s")));
    pump.kick(need("kick_v"));
    while ($realtime < limit && locked) #(1.0);
    check(!locked, "lock held through the kick");
    cycles(16);
    bus_read(STATUS, status);
    check(status[1], "loss of lock not flagged");
    wait_lock(limit);
    if (locked) #(ns(need("hold_s")));
    bus_write(STATUS, 8'h02);
    bus_read(STATUS, status);
    $display("loss_of_lock_cleared = %0d", !status[1]);
  endtask

  task automatic stop_reference();
    real limit;
    real stopped;
    real cleared;
    logic [7:0] status;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), need_int("auto_relock"));
    wait_lock(limit);
    #(ns(need("hold_s")));
    @(negedge clk_ref);
    reference_on = 1'b0;
    stopped = $realtime - ref_period / 2.0;
    while (locked && $realtime < stopped + 1e3) #(0.01);
    cleared = $realtime;
    $display("lock_clear_ns = %0.3f", cleared - stopped);
    // the bus must answer while the reference is stopped
    #(500.0);
    bus_read(STATUS, status);
    $display("stopped_status_locked = %0d", status[0]);
    $display("stopped_reference_lost = %0d", status[2]);
    $display("stopped_loss_of_lock = %0d", status[1]);
    #(stopped + ns(need("stop_s")) - $realtime);
    reference_on = 1'b1;
    cycles(16);
    lock_time = -1.0;
    enable_time = $realtime;
    wait_lock(limit);
    if (locked) #(ns(need("hold_s")));
  endtask

  task automatic refuse_ratio();
    real limit;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), 0);
    wait_lock(limit);
    #(ns(need("hold_s")));
    bus_write(CTRL, {3'b000, 3'(need_int("bad_code")), 2'b01});
    #(ns(need("hold_s")));
  endtask

  task automatic force_band();
    real limit;
    limit = ns(need("limit_s"));
    bus_write(BAND, {1'b1, 2'b00, 5'(need_int("forced_band"))});
    start(need_int("ratio_code"), 0);
    wait_lock(limit);
    if (locked) #(ns(need("hold_s")));
  endtask

  task automatic latched_ring();
    int latched;
    real limit;
    latched = need_int("latched_presets");
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), 0);
    fork
      // the ring stays latched through the first presets
      while ($realtime < limit) begin
        stuck = ring_restarts < latched;
        #(1.0);
      end
      begin
        wait_lock(limit);
        if (locked) #(ns(need("hold_s")));
      end
    join_any
    disable fork;
    stuck = 1'b0;
  endtask

  // status read while the reference is still absent, then the reference arrives
  task automatic absent_then_arrives(input real limit);
    logic [7:0] status;
    #(ns(need("absent_s")));
    bus_read(STATUS, status);
    $display("absent_state = %0d", dut.control.state);
    $display("absent_reference_present = %0d", status[7]);
    $display("absent_reference_lost = %0d", status[2]);
    reference_on = 1'b1;
    enable_time = $realtime;
    wait_lock(limit);
    if (locked) #(ns(need("hold_s")));
  endtask

  // the reference is absent when enable is written, and arrives later
  task automatic absent_reference();
    real limit;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), 0);
    absent_then_arrives(limit);
  endtask

  // the reference stops in lock and the part is then reset; it is enabled again while the
  // reference is still absent
  task automatic reset_after_stop();
    real limit;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), 0);
    wait_lock(limit);
    #(ns(need("hold_s")));
    @(negedge clk_ref);
    reference_on = 1'b0;
    #(500.0);
    rst_n = 1'b0;
    #(ns(need("reset_s")));
    rst_n = 1'b1;
    #(ns(need("reset_s")));
    lock_time = -1.0;
    start(need_int("ratio_code"), 0);
    absent_then_arrives(limit);
  endtask

  // a band forced while locked must not reach the ring outside PRESET
  int band_changes_outside_preset = 0;

  always @(band)
    if (en_ring && dut.control.state != PRESET && dut.control.state != SEARCH) band_changes_outside_preset++;

  task automatic band_write();
    real limit;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), 0);
    wait_lock(limit);
    #(ns(need("hold_s")));
    $display("write_state_seen = %0d", dut.control.state);
    band_changes_outside_preset = 0;
    bus_write(BAND, {1'b1, 2'b00, 5'(need_int("forced_band"))});
    while ($realtime < limit && dut.control.state != FAIL) #(10.0);
    $display("band_changes_outside_preset = %0d", band_changes_outside_preset);
  endtask

  // the reference pauses while the band is searched
  task automatic reference_gap();
    real limit;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), 0);
    wait_until(limit, SEARCH);
    cycles(need_int("gap_delay_cycles"));
    $display("gap_state_seen = %0d", dut.control.state);
    @(negedge clk_ref);
    reference_on = 1'b0;
    #(ns(need("gap_s")) - ref_period / 2.0);
    reference_on = 1'b1;
    wait_lock(limit);
    if (locked) #(ns(need("hold_s")));
  endtask

  // the die heats or cools in steps while the loop holds lock
  task automatic ramp_temperature();
    real limit;
    real start_temp;
    real end_temp;
    real lowest;
    real highest;
    int steps;
    limit = ns(need("limit_s"));
    start_temp = temperature;
    end_temp = need("temp_end_c");
    steps = need_int("ramp_steps");
    start(need_int("ratio_code"), 0);
    wait_lock(limit);
    #(ns(need("hold_s")));
    lowest = vctrl;
    highest = vctrl;
    for (int step = 1; step <= steps; step++) begin
      repeat (10) begin
        #(ns(need("ramp_s")) / steps / 10.0);
        if (vctrl < lowest) lowest = vctrl;
        if (vctrl > highest) highest = vctrl;
      end
      temperature = start_temp + (end_temp - start_temp) * step / steps;
    end
    #(ns(need("hold_s")));
    $display("vctrl_lowest_v = %0.4f", lowest);
    $display("vctrl_highest_v = %0.4f", highest);
    $display("temperature_c = %0.1f", temperature);
  endtask

  task automatic measure_monitor();
    real limit;
    logic [7:0] status;
    logic [7:0] result;
    limit = ns(need("limit_s"));
    start(need_int("ratio_code"), 0);
    wait_lock(limit);
    bus_write(MONCTRL, 8'b101_010_0_1);
    cycles(16);
    bus_read(STATUS, status);
    check(status[6], "monitor not busy after start");
    while ($realtime < limit && dut.monitor.busy) #(10.0);
    cycles(8);
    bus_read(MONRESULT, result);
    $display("monitor_result = %0d", result);
    $display("monitor_phases = %0d", {sb, sa});
  endtask

  // phase step: the blocks run open from the testbench, then the reference starts with its
  // first edge the given time ahead of fb, and only the lock detector acts
  logic detect_rst_n;
  logic detect_locked;
  real detect_time = -1.0;
  real step_time;
  real ref_edge = -1.0;
  real fb_edge = -1.0;
  int phase_file;
  int reported = 1;
  real last_error = 0.0;

  lock_detect detector (
      .clk(clk_ref),
      .rst_n(detect_rst_n),
      .wide(wide),
      .locked(detect_locked)
  );

  always @(posedge detect_locked) if (detect_time < 0.0) detect_time = $realtime;

  always @(posedge clk_ref)
    if (direct && direct_pfd) begin
      if (!reported) $fdisplay(phase_file, "%0.6e %0.6e", ref_edge * 1e-9, (fb_edge - ref_edge) * 1e-9);
      ref_edge = $realtime;
      reported = 0;
    end

  // each reference edge is paired with the nearer of the fb edges around it
  always @(posedge fb)
    if (direct && direct_pfd) begin
      if (!reported) begin
        if (fb_edge < 0.0 || $realtime - ref_edge < ref_edge - fb_edge) fb_edge = $realtime;
        $fdisplay(phase_file, "%0.6e %0.6e", ref_edge * 1e-9, (fb_edge - ref_edge) * 1e-9);
        last_error = fb_edge - ref_edge;
        reported = 1;
      end
      fb_edge = $realtime;
    end

  task automatic phase_step();
    real first;
    real period;
    real stop;
    string path;
    if (!$value$plusargs("phase_file=%s", path)) $fatal(1, "missing parameter phase_file");
    phase_file = $fopen(path, "w");
    direct = 1'b1;
    direct_band = 5'(need_int("band"));
    direct_ratio = 3'(need_int("ratio_code"));
    direct_en = 1'b1;
    wait (bias_ready);
    pump.place(need("vctrl_start_v"));
    direct_rstn = 1'b1;
    // the first fb period after the divider's reset is one ring cycle short
    @(posedge fb);
    @(posedge fb);
    first = $realtime;
    @(posedge fb);
    period = $realtime - first;
    direct_pfd = 1'b1;
    #(period - ns(need("phase_error_s")) - 1e-3);
    #(1e-3);
    step_time = $realtime;
    enable_time = step_time;
    reference_on = 1'b1;
    @(posedge clk_ref);
    detect_rst_n = 1'b1;
    stop = step_time + ns(need("stop_s"));
    #(stop - $realtime);
    $fclose(phase_file);
    $display("phase_error_start_ns = %0.4f", need("phase_error_s") * 1e9);
    $display("detector_locked = %0d", detect_locked);
    $display("detector_time_us = %0.4f", ((detect_time < 0.0 ? $realtime : detect_time) - step_time) / 1e3);
    $display("final_phase_error_ps = %0.2f", last_error * 1e3);
    $display("vctrl_v = %0.4f", vctrl);
  endtask

  initial begin
    string name;
    rst_n = 1'b0;
    detect_rst_n = 1'b0;
    fref = need("fref_hz");
    temperature = need("temp_c");
    ref_period = ns(1.0 / fref);
    pclk_period = ns(1.0 / need("pclk_hz"));
    if (!$value$plusargs("case=%s", name)) $fatal(1, "missing parameter case");
    #(ns(need("reset_s")));
    rst_n = 1'b1;
    if (name != "phase_step" && name != "absent_reference") reference_on = 1'b1;
    #(ns(need("reset_s")));

    if (name == "cold_start") cold_start();
    else if (name == "ratio_write") ratio_write();
    else if (name == "ratio_outside") ratio_outside();
    else if (name == "acquire_timeout") acquire_timeout();
    else if (name == "lose_lock") lose_lock();
    else if (name == "stop_reference") stop_reference();
    else if (name == "refuse_ratio") refuse_ratio();
    else if (name == "force_band") force_band();
    else if (name == "latched_ring") latched_ring();
    else if (name == "absent_reference") absent_reference();
    else if (name == "reset_after_stop") reset_after_stop();
    else if (name == "band_write") band_write();
    else if (name == "reference_gap") reference_gap();
    else if (name == "monitor") measure_monitor();
    else if (name == "temperature_ramp") ramp_temperature();
    else if (name == "phase_step") phase_step();
    else $fatal(1, "unknown case %s", name);

    if (name != "phase_step") report();
    $display("checks_failed = %0d", checks_failed);
    $display("assertions_failed = %0d", assertions_failed);
    $display("simulated_us = %0.3f", $realtime / 1e3);
    $finish;
  end

endmodule
