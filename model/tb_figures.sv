// ------------------------------------------------------------------------------
// tb_figures.sv   figures of the LNA model at one corner
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_figures;

  import beglna_pkg::*;

  localparam real SAMPLE_PS     = 1.0;
  localparam real PI            = 3.141592653589793;
  localparam real BOLTZMANN     = 1.380649e-23;
  localparam real T0_K          = 290.0;
  localparam real BAND          = 0.01;
  localparam real TONE_V        = 1.0e-4;      // -76 dBm incident
  localparam int  WINDOW        = 10_000;      // samples, whole periods of every tone
  localparam real TONE_SPACING  = 0.2e9;
  localparam real TWO_TONE_DBM  = -50.0;       // each tone
  localparam real CHECK_DBM     = -45.0;
  localparam real IIP3_SPREAD   = 0.1;         // dB between the two levels
  localparam real DISABLED_NS   = 2.0;
  localparam real SETTLE_WAKES  = 5.0;         // gain settled to 1e-10, under the IM3 products
  localparam real SETTLE_SWITCH = 10.0;        // the same after an lp step of 10% or more

  real  rfin = 0.0, quiet = 0.0, vdd = 0.0;
  real  rfout, idd, noise_out, noise_idd;
  logic en = 1'b0;
  logic lp = 1'b0;

  beglna #(.SAMPLE_PS(SAMPLE_PS), .NOISE(1'b0)) clean (
    .rfin  (rfin),
    .rfout (rfout),
    .en    (en),
    .lp    (lp),
    .vdd   (vdd),
    .idd   (idd)
  );

  beglna #(.SAMPLE_PS(SAMPLE_PS), .NOISE(1'b1)) noisy (
    .rfin  (quiet),
    .rfout (noise_out),
    .en    (en),
    .lp    (lp),
    .vdd   (vdd),
    .idd   (noise_idd)
  );

  string params_file;
  real   freq_hz, z0_ohm, wake_ns, lp_rise_ns;

  // ============================================================================
  // Sampling
  // ============================================================================

  // drive: up to two tones at RFIN
  real tone_hz[2], tone_v[2];

  // watch: DFT of rfout at up to four frequencies, idd trace, noise power
  real probe_hz[4], probe_re[4], probe_im[4];
  real idd_trace[];
  int  trace_length = 0;
  real noise_power;
  int  samples;
  bit  probing = 1'b0;

  // The model updates on whole samples, so the bench reads and drives half a
  // sample later to stay clear of its updates.
  task automatic advance(int count);
    real t;
    repeat (count) begin
      #(SAMPLE_PS);
      t = $realtime * 1.0e-12;

      if (rfout != rfout || idd != idd || noise_out != noise_out || noise_idd != noise_idd) begin
        $display("FAIL  NaN from the model at %0.3f ns", t * 1.0e9);
        $fatal(1, "NaN on an output of the model");
      end

      if (probing) begin
        foreach (probe_hz[k]) begin
          probe_re[k] += rfout * $cos(2.0 * PI * probe_hz[k] * t);
          probe_im[k] -= rfout * $sin(2.0 * PI * probe_hz[k] * t);
        end
        noise_power += noise_out * noise_out;
        samples++;
      end
      if (trace_length < idd_trace.size()) begin
        idd_trace[trace_length] = idd;
        trace_length++;
      end

      if (probing)
        rfin = tone_v[0] * $sin(2.0 * PI * tone_hz[0] * t) + tone_v[1] * $sin(2.0 * PI * tone_hz[1] * t);
    end
  endtask

  task automatic open_window();
    foreach (probe_hz[k]) begin
      probe_re[k] = 0.0;
      probe_im[k] = 0.0;
    end
    noise_power = 0.0;
    samples     = 0;
    probing     = 1'b1;
  endtask

  function automatic real amplitude(int k);
    return 2.0 * $sqrt(probe_re[k] ** 2 + probe_im[k] ** 2) / samples;
  endfunction

  function automatic real dbm(real amplitude);
    return 10.0 * $log10(amplitude ** 2 / (2.0 * z0_ohm) / 1.0e-3);
  endfunction

  function automatic real wave(real power_dbm);
    return $sqrt(2.0 * z0_ohm * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  // ============================================================================
  // Measurements
  // ============================================================================

  // two tones at power_dbm each, IIP3 = Pin + (P_fundamental - P_im3) / 2
  task automatic two_tone(real power_dbm, output real iip3_dbm);
    real fundamental, im3;
    tone_hz  = '{freq_hz - TONE_SPACING / 2.0, freq_hz + TONE_SPACING / 2.0};
    tone_v   = '{wave(power_dbm), wave(power_dbm)};
    probe_hz = '{tone_hz[0], tone_hz[1], 2.0 * tone_hz[0] - tone_hz[1], 2.0 * tone_hz[1] - tone_hz[0]};
    open_window();
    advance(100);
    open_window();
    advance(WINDOW);
    fundamental = (dbm(amplitude(0)) + dbm(amplitude(1))) / 2.0;
    im3         = (dbm(amplitude(2)) + dbm(amplitude(3))) / 2.0;
    iip3_dbm    = power_dbm + (fundamental - im3) / 2.0;
  endtask

  // IIP3 by two-tone at a low level, and a second level 5 dB up that must agree
  task automatic iip3(output real iip3_dbm);
    real check_dbm;
    two_tone(TWO_TONE_DBM, iip3_dbm);
    two_tone(CHECK_DBM, check_dbm);
    if (!($abs(iip3_dbm - check_dbm) <= IIP3_SPREAD))
      $fatal(1, "IIP3 from %g dBm (%g dBm) and from %g dBm (%g dBm) differ by more than %g dB",
             TWO_TONE_DBM, iip3_dbm, CHECK_DBM, check_dbm, IIP3_SPREAD);
  endtask

  // Gain of one small tone, and the noise figure of the noisy copy over the same
  // window. Its output noise is taken back to the input through the gain and set
  // against the source's k T0 Z0 / (2 dt). The window holds 10 000 independent
  // samples, which scatter the noise figure by about 0.03 dB (sqrt(2 / N) on F - 1).
  task automatic small_signal(output real gain_db, output real nf_db);
    real source_noise_v2 = BOLTZMANN * T0_K * z0_ohm / (2.0 * SAMPLE_PS * 1.0e-12);
    tone_hz  = '{freq_hz, freq_hz};
    tone_v   = '{TONE_V, 0.0};
    probe_hz = '{freq_hz, freq_hz, freq_hz, freq_hz};
    open_window();
    advance(100);
    open_window();
    advance(WINDOW);
    gain_db = 20.0 * $log10(amplitude(0) / TONE_V);
    nf_db   = 10.0 * $log10(1.0 + noise_power / samples / (10.0 ** (gain_db / 10.0) * source_noise_v2));
  endtask

  // a fresh idd trace from the next sample on, long enough for settle_ns and a window
  task automatic start_trace(real settle_ns);
    idd_trace    = new[$rtoi((settle_ns * 1.0e3 + WINDOW + 100) / SAMPLE_PS)];
    trace_length = 0;
  endtask

  // time from the edge before the trace to idd within 1% of its value at the end
  function automatic real settling_ps(real settle_ns);
    real final_idd = idd_trace[trace_length - 1];
    int  last_outside = -1;
    foreach (idd_trace[k])
      if ($abs(idd_trace[k] - final_idd) > BAND * $abs(final_idd))
        last_outside = k;
    if (last_outside < 0 || last_outside > trace_length - WINDOW)
      $fatal(1, "idd does not settle within %g ns", settle_ns);
    // trace sample k was computed k + 1/2 samples after the edge
    return (last_outside + 1) * SAMPLE_PS + SAMPLE_PS / 2.0;
  endfunction

  function automatic bit finite(real x);
    return x == x && x - x == 0.0;
  endfunction

  real idd_off, idd_on, wake_ps, gain_db, nf_db, iip3_dbm;
  real lp_idd_on, lp_rise_ps, lp_gain_db, lp_nf_db, lp_iip3_dbm;
  real settle_ns;

  initial begin
    params_file = parameter_file();
    freq_hz     = parameter_real(params_file, "freq_hz");
    z0_ohm      = parameter_real(params_file, "z0_ohm");
    wake_ns     = parameter_real(params_file, "wake_ns");
    lp_rise_ns  = parameter_real(params_file, "lp_rise_ns");
    vdd         = parameter_real(params_file, "vdd_v");
    tone_hz     = '{freq_hz, freq_hz};
    tone_v      = '{0.0, 0.0};
    probe_hz    = '{freq_hz, freq_hz, freq_hz, freq_hz};
    #(SAMPLE_PS / 2.0);

    // disabled
    advance($rtoi(DISABLED_NS * 1.0e3 / SAMPLE_PS));
    idd_off = idd;

    // wake-up with lp low, traced until the end of the gain window
    settle_ns = SETTLE_WAKES * wake_ns;
    start_trace(settle_ns);
    en = 1'b1;
    advance($rtoi(settle_ns * 1.0e3 / SAMPLE_PS));
    small_signal(gain_db, nf_db);
    idd_on  = idd_trace[trace_length - 1];
    wake_ps = settling_ps(settle_ns);
    iip3(iip3_dbm);

    // lp raised while enabled, traced in the same way
    settle_ns = SETTLE_SWITCH * lp_rise_ns;
    start_trace(settle_ns);
    probing = 1'b0;
    lp      = 1'b1;
    advance($rtoi(settle_ns * 1.0e3 / SAMPLE_PS));
    small_signal(lp_gain_db, lp_nf_db);
    lp_idd_on  = idd_trace[trace_length - 1];
    lp_rise_ps = settling_ps(settle_ns);
    iip3(lp_iip3_dbm);

    if (!(finite(gain_db) && finite(nf_db) && finite(wake_ps) && finite(idd_off) && finite(idd_on)
          && finite(iip3_dbm) && finite(lp_gain_db) && finite(lp_nf_db) && finite(lp_rise_ps)
          && finite(lp_idd_on) && finite(lp_iip3_dbm)))
      $fatal(1, "a figure of the model is not a finite number");

    $display("model_gain_db = %.4f", gain_db);
    $display("model_nf_db = %.3f", nf_db);
    $display("model_wake_ns = %.3f", wake_ps / 1.0e3);
    $display("model_idd_off_ua = %.6g", idd_off * 1.0e6);
    $display("model_idd_on_ma = %.6g", idd_on * 1.0e3);
    $display("model_iip3_dbm = %.3f", iip3_dbm);
    $display("model_lp_gain_db = %.4f", lp_gain_db);
    $display("model_lp_nf_db = %.3f", lp_nf_db);
    $display("model_lp_rise_ns = %.3f", lp_rise_ps / 1.0e3);
    $display("model_lp_idd_on_ma = %.6g", lp_idd_on * 1.0e3);
    $display("model_lp_iip3_dbm = %.3f", lp_iip3_dbm);
    $finish(0);
  end

endmodule
