`timescale 1ns / 1fs

module pump_filter_model (
    input  logic en,
    input  logic bias_ready,
    input  logic preset,
    input  logic up,
    input  logic dn,
    input  logic tick,
    output real  vctrl
);

  import model_parameters::*;

  real vdd;
  real vmid;
  real up_current;
  real dn_current;
  real resistance;
  real c1;
  real c2;
  real vmin;
  real vmax;
  real preset_tau;
  real tau;
  real v1;
  real v2;
  real current;
  logic presetting;
  real last_time;

  initial begin
    vdd = need("vdd_v");
    vmid = need("vmid_v");
    up_current = need("icp_up_a");
    dn_current = need("icp_dn_a");
    resistance = need("r_ohm");
    c1 = need("c1_f");
    c2 = need("c2_f");
    vmin = need("pump_vmin_v");
    vmax = need("pump_vmax_v");
    // settling from 0 V to within 1 % of vmid
    preset_tau = ns(need("preset_settle_s")) / $ln(100.0);
    tau = ns(resistance * c1 * c2 / (c1 + c2));
    v1 = 0.0;
    v2 = 0.0;
    vctrl = 0.0;
    current = 0.0;
    presetting = 1'b0;
    last_time = 0.0;
  end

  // state from the last event to now, exact for a constant pump current (A) or preset
  task automatic advance();
    real interval;
    real charge;
    real split;
    real split_final;
    interval = $realtime - last_time;
    last_time = $realtime;
    if (interval <= 0.0) return;
    if (presetting) begin
      v1 = vmid + (v1 - vmid) * $exp(-interval / preset_tau);
      v2 = vmid + (v2 - vmid) * $exp(-interval / preset_tau);
    end else begin
      charge = c1 * v1 + c2 * v2 + current * interval * 1e-9;
      split_final = current * resistance * c1 / (c1 + c2);
      split = split_final + (v2 - v1 - split_final) * $exp(-interval / tau);
      v2 = (charge + c1 * split) / (c1 + c2);
      v1 = (charge - c2 * split) / (c1 + c2);
    end
    vctrl = v2;
    if (vctrl < 0.0 || vctrl > vdd)
      assertion_failed($sformatf("vctrl %0.4f V outside the rails", vctrl));
  endtask

  // the pump is off outside its compliance, during preset and before the bias is up
  task automatic choose();
    presetting = en && bias_ready && preset;
    current = 0.0;
    if (en && bias_ready && !preset) begin
      if (up && v2 < vmax) current += up_current;
      if (dn && v2 > vmin) current -= dn_current;
    end
  endtask

  always @(en or bias_ready or preset or up or dn or tick) begin
    advance();
    choose();
  end

  task automatic kick(input real step);
    advance();
    v1 += step;
    v2 += step;
    vctrl = v2;
    choose();
  endtask

  task automatic place(input real value);
    advance();
    v1 = value;
    v2 = value;
    vctrl = v2;
    choose();
  endtask

endmodule
