`timescale 1ns / 1fs

module ring_model (
    input  logic       en,
    input  logic       bias_ready,
    input  logic       stuck,
    input  logic [4:0] band,
    input  real        vctrl,
    input  real        temperature,
    output logic       out
);

  import model_parameters::*;

  real band_hz[32];
  real k1;
  real k2;
  real vmid;
  real drift;
  real band_temp;
  real startup;
  real frequency_hz;

  function automatic real frequency(input logic [4:0] code, input real control);
    real offset;
    offset = control - vmid;
    return band_hz[code] * (1.0 + k1 * offset + k2 * offset * offset) * (1.0 + drift * (temperature - band_temp));
  endfunction

  initial begin
    for (int code = 0; code < 32; code++) band_hz[code] = need($sformatf("band%0d_hz", code));
    k1 = need("kvco1_per_v");
    k2 = need("kvco2_per_v2");
    vmid = need("vmid_v");
    drift = need("drift_per_c");
    band_temp = need("band_temp_c");
    startup = ns(need("ring_startup_s"));
    out = 1'b0;
    frequency_hz = 0.0;
  end

  // each half period is taken from the frequency at its start edge; the #0 lets the filter
  // bring vctrl up to this edge before it is read
  always begin
    out = 1'b0;
    frequency_hz = 0.0;
    wait (en && bias_ready && !stuck);
    #(startup);
    while (en && bias_ready && !stuck) begin
      #0;
      frequency_hz = frequency(band, vctrl);
      if (frequency_hz <= 0.0) begin
        assertion_failed($sformatf("ring frequency %g Hz at vctrl %g V", frequency_hz, vctrl));
        $finish;
      end
      #(0.5e9 / frequency_hz);
      out = ~out;
    end
  end

endmodule
