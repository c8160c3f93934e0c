// ------------------------------------------------------------------------------
// tb_linearity.sv   compression and two-tone sweeps of the LNA model
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_linearity;

  import beglna_pkg::*;

  localparam real SAMPLE_PS     = 1.0;
  localparam real PI            = 3.141592653589793;
  localparam real SETTLE_WAKES  = 2.5;
  localparam int  LEAD_IN       = 100;        // samples before each window

  // single tone
  localparam real SWEEP_FROM    = -60.0;      // dBm incident
  localparam real SWEEP_TO      = 5.0;
  localparam real SWEEP_STEP    = 0.5;
  localparam int  TONE_WINDOW   = 2_000;      // 60 periods at 30 GHz

  // two tones, each at the power given, 0.2 GHz apart
  localparam real TONE_SPACING  = 0.2e9;
  localparam int  TWO_WINDOW    = 10_000;     // whole periods of both tones and IM3
  localparam real TWO_FROM      = -60.0;
  localparam real TWO_TO        = -30.0;
  localparam real TWO_STEP      = 5.0;
  localparam real SLOPE_TOL     = 0.05;       // dB/dB, IM3 against 3 and fundamental against 1
  localparam real ANALYTIC_TOL  = 0.1;        // dB, extrapolated against analytic IIP3

  real  rfin = 0.0, vdd = 0.0;
  real  rfout, idd;
  logic en = 1'b0;
  logic lp = 1'b0;

  beglna #(.SAMPLE_PS(SAMPLE_PS)) dut (
    .rfin  (rfin),
    .rfout (rfout),
    .en    (en),
    .lp    (lp),
    .vdd   (vdd),
    .idd   (idd)
  );

  string params_file;
  real   freq_hz, z0_ohm, wake_ns;
  int    failures = 0;

  // ============================================================================
  // Sampling
  // ============================================================================

  real tone_hz[2], tone_v[2];
  real probe_hz[4], probe_re[4], probe_im[4];
  int  samples;

  task automatic advance(int count);
    real t;
    repeat (count) begin
      #(SAMPLE_PS);
      t = $realtime * 1.0e-12;

      if (rfout != rfout || idd != idd) begin
        $display("FAIL  NaN from the model at %0.3f ns", t * 1.0e9);
        $fatal(1, "NaN on an output of the model");
      end

      foreach (probe_hz[k]) begin
        probe_re[k] += rfout * $cos(2.0 * PI * probe_hz[k] * t);
        probe_im[k] -= rfout * $sin(2.0 * PI * probe_hz[k] * t);
      end
      samples++;

      rfin = tone_v[0] * $sin(2.0 * PI * tone_hz[0] * t) + tone_v[1] * $sin(2.0 * PI * tone_hz[1] * t);
    end
  endtask

  // lead-in at the new drive, then a window of DFTs at the probe frequencies
  task automatic measure(int window);
    advance(LEAD_IN);
    foreach (probe_hz[k]) begin
      probe_re[k] = 0.0;
      probe_im[k] = 0.0;
    end
    samples = 0;
    advance(window);
  endtask

  function automatic real probe_dbm(int k);
    real amplitude = 2.0 * $sqrt(probe_re[k] ** 2 + probe_im[k] ** 2) / samples;
    return 10.0 * $log10(amplitude ** 2 / (2.0 * z0_ohm) / 1.0e-3);
  endfunction

  function automatic real wave(real power_dbm);
    return $sqrt(2.0 * z0_ohm * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  task automatic check(string name, real value, real low, real high);
    if (value >= low && value <= high)
      $display("ok    %s = %.4f (%.4f to %.4f)", name, value, low, high);
    else begin
      $display("FAIL  %s = %.4f (%.4f to %.4f)", name, value, low, high);
      failures++;
    end
  endtask

  // ============================================================================
  // Sweeps
  // ============================================================================

  real pin, pout, gain_db, small_gain_db, previous_pin, previous_gain;
  real ip1db_dbm, op1db_dbm, psat_dbm;
  real fundamental, im3, iip3_dbm, first_fundamental, first_im3, first_pin;
  real fundamental_slope, im3_slope;
  bit  compressed = 1'b0;

  initial begin
    params_file = parameter_file();
    freq_hz     = parameter_real(params_file, "freq_hz");
    z0_ohm      = parameter_real(params_file, "z0_ohm");
    wake_ns     = parameter_real(params_file, "wake_ns");
    vdd         = parameter_real(params_file, "vdd_v");
    $display("params = %s", params_file);
    $display("corner = %s", parameter_text(params_file, "corner"));
    $display("freq_hz = %g", freq_hz);

    tone_hz  = '{freq_hz, freq_hz};
    tone_v   = '{0.0, 0.0};
    probe_hz = '{freq_hz, freq_hz, freq_hz, freq_hz};
    #(SAMPLE_PS / 2.0);
    en = 1'b1;
    advance($rtoi(SETTLE_WAKES * wake_ns * 1.0e3 / SAMPLE_PS));

    // compression
    $display("");
    $display("# single tone at %.4g GHz, powers incident at RFIN", freq_hz / 1.0e9);
    $display("#  pin_dbm  pout_dbm   gain_db  compression_db");
    psat_dbm = -1.0e30;
    for (int k = 0; SWEEP_FROM + k * SWEEP_STEP <= SWEEP_TO + 1.0e-9; k++) begin
      pin    = SWEEP_FROM + k * SWEEP_STEP;
      tone_v = '{wave(pin), 0.0};
      measure(TONE_WINDOW);
      pout    = probe_dbm(0);
      gain_db = pout - pin;
      if (k == 0)
        small_gain_db = gain_db;
      $display("%10.2f %9.3f %9.4f %9.4f", pin, pout, gain_db, small_gain_db - gain_db);
      if (pout > psat_dbm)
        psat_dbm = pout;
      if (!compressed && small_gain_db - gain_db >= 1.0) begin
        ip1db_dbm  = previous_pin + (pin - previous_pin)
                     * (small_gain_db - 1.0 - previous_gain) / (gain_db - previous_gain);
        op1db_dbm  = ip1db_dbm + small_gain_db - 1.0;
        compressed = 1'b1;
      end
      previous_pin  = pin;
      previous_gain = gain_db;
    end

    // two tones
    $display("");
    $display("# two tones at %.4g and %.4g GHz, each at pin_dbm; IM3 at %.4g and %.4g GHz",
             (freq_hz - TONE_SPACING / 2.0) / 1.0e9, (freq_hz + TONE_SPACING / 2.0) / 1.0e9,
             (freq_hz - 1.5 * TONE_SPACING) / 1.0e9, (freq_hz + 1.5 * TONE_SPACING) / 1.0e9);
    $display("#  pin_dbm  fund_dbm   im3_dbm  iip3_dbm");
    tone_hz  = '{freq_hz - TONE_SPACING / 2.0, freq_hz + TONE_SPACING / 2.0};
    probe_hz = '{tone_hz[0], tone_hz[1], 2.0 * tone_hz[0] - tone_hz[1], 2.0 * tone_hz[1] - tone_hz[0]};
    for (int k = 0; TWO_FROM + k * TWO_STEP <= TWO_TO + 1.0e-9; k++) begin
      pin    = TWO_FROM + k * TWO_STEP;
      tone_v = '{wave(pin), wave(pin)};
      measure(TWO_WINDOW);
      fundamental = (probe_dbm(0) + probe_dbm(1)) / 2.0;
      im3         = (probe_dbm(2) + probe_dbm(3)) / 2.0;
      $display("%10.2f %9.3f %9.3f %9.3f", pin, fundamental, im3, pin + (fundamental - im3) / 2.0);
      if (k == 0) begin
        first_pin         = pin;
        first_fundamental = fundamental;
        first_im3         = im3;
        iip3_dbm          = pin + (fundamental - im3) / 2.0;
      end else if (k == 2) begin
        fundamental_slope = (fundamental - first_fundamental) / (pin - first_pin);
        im3_slope         = (im3 - first_im3) / (pin - first_pin);
      end
    end

    // results
    $display("");
    $display("# results, figures of the model");
    $display("model_gain_db = %.4f", small_gain_db);
    if (compressed) begin
      $display("model_ip1db_dbm = %.3f", ip1db_dbm);
      $display("model_op1db_dbm = %.3f", op1db_dbm);
    end else begin
      $display("FAIL  no 1 dB compression up to %.1f dBm", SWEEP_TO);
      failures++;
    end
    $display("model_psat_dbm = %.3f", psat_dbm);
    $display("model_iip3_dbm = %.3f", iip3_dbm);
    $display("model_iip3_analytic_dbm = %.3f", dut.iip3_dbm[0]);
    $display("# IIP3 extrapolated from two tones at %.1f dBm each, slopes over %.1f to %.1f dBm",
             first_pin, first_pin, first_pin + 2.0 * TWO_STEP);
    check("fundamental_slope", fundamental_slope, 1.0 - SLOPE_TOL, 1.0 + SLOPE_TOL);
    check("im3_slope", im3_slope, 3.0 - SLOPE_TOL, 3.0 + SLOPE_TOL);
    check("iip3_dbm against the analytic value", iip3_dbm - dut.iip3_dbm[0], -ANALYTIC_TOL, ANALYTIC_TOL);

    if (failures != 0) begin
      $display("FAIL  %0d checks", failures);
      $fatal(1, "tb_linearity failed");
    end
    $display("PASS");
    $finish(0);
  end

endmodule
