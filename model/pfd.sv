`timescale 1ns / 1fs

module pfd_model (
    input  logic ref_clk,
    input  logic fb,
    input  logic rstn,
    output logic up,
    output logic dn,
    output logic wide
);

  import model_parameters::*;

  real reset_pulse;
  real late_limit;
  real early_limit;
  real up_time;
  real dn_time;
  real difference;
  logic slipped;

  initial begin
    reset_pulse = ns(need("reset_pulse_s"));
    late_limit = ns(need("wide_late_s"));
    early_limit = ns(need("wide_early_s"));
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    slipped = 1'b0;
    up_time = 0.0;
    dn_time = 0.0;
  end

  // an edge that finds its own side still set means a whole cycle without the other edge
  always @(posedge ref_clk)
    if (rstn) begin
      if (up) slipped = 1'b1;
      up_time = $realtime;
      up = 1'b1;
    end

  always @(posedge fb)
    if (rstn) begin
      if (dn) slipped = 1'b1;
      dn_time = $realtime;
      dn = 1'b1;
    end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      // positive when fb is late
      difference = dn_time - up_time;
      wide = slipped || difference > late_limit || -difference > early_limit;
      slipped = 1'b0;
      #(reset_pulse);
      up = 1'b0;
      dn = 1'b0;
    end

  always @(posedge slipped) wide = 1'b1;

  always @(negedge rstn) begin
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    slipped = 1'b0;
  end

endmodule
