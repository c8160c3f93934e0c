// ------------------------------------------------------------------------------
// tb_beglna.sv   self-checking testbench of the LNA model
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module tb_beglna;

  import beglna_pkg::*;

  localparam real SAMPLE_PS      = 1.0;
  localparam real PI             = 3.141592653589793;
  localparam real TONE_V         = 1.0e-4;    // -76 dBm incident
  localparam int  TONE_PERIODS   = 300;       // 10 ns at 30 GHz
  localparam real GAIN_TOL_DB    = 0.02;
  localparam real EARLY_FRACTION = 0.98;      // wake, off and lp switch times, lower bound
  localparam real BAND           = 0.01;

  real  rfin = 0.0, rfout, vdd = 2.2, idd;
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

  // ============================================================================
  // Parameter file
  // ============================================================================

  string  params_file;
  real    freq_hz, z0_ohm, wake_ns, off_ns, idd_on_a, idd_off_a;
  real    lp_wake_ns, lp_off_ns, lp_idd_on_a, lp_rise_ns, lp_fall_ns;
  abcd    input_match, output_match;
  complex st_y11, st_y12, st_y21, st_y22;
  complex lp_st_y11, lp_st_y12, lp_st_y21, lp_st_y22;

  // The expected gain is worked back from 1 V across the load to the source's
  // EMF, through the output match, the stage's port equations solved for V1 and
  // the input match, so it shares no step with the model's ABCD cascade and
  // needs nothing beside the parameter file. The incident wave is half the EMF.
  function automatic real expected_gain_db(complex y11, complex y12, complex y21, complex y22);
    complex v_load = cnum(1.0, 0.0);
    complex i_load = cnum(1.0 / z0_ohm, 0.0);
    complex v2     = cadd(cmul(output_match.a, v_load), cmul(output_match.b, i_load));
    complex i2_out = cadd(cmul(output_match.c, v_load), cmul(output_match.d, i_load));
    complex v1     = cdiv(cneg(cadd(i2_out, cmul(y22, v2))), y21);
    complex i1     = cadd(cmul(y11, v1), cmul(y12, v2));
    complex v_in   = cadd(cmul(input_match.a, v1), cmul(input_match.b, i1));
    complex i_in   = cadd(cmul(input_match.c, v1), cmul(input_match.d, i1));
    complex emf    = cadd(v_in, cscale(i_in, z0_ohm));
    return 20.0 * $log10(2.0 / cabs(emf));
  endfunction

  // ============================================================================
  // Sampling and checks
  // ============================================================================

  int  failures         = 0;
  bit  unknown_expected = 1'b0;
  real tone_v           = 0.0;

  // window figures
  real dft_re, dft_im, peak_rfout, idd_min, idd_max;
  int  samples;
  real band_low, band_high, last_outside;

  function automatic bit is_nan(real x);
    return x != x;
  endfunction

  task automatic check(string name, real value, real low, real high, string unit);
    if (value >= low && value <= high)
      $display("ok    %-28s %12.6g %-3s (%.6g to %.6g)", name, value, unit, low, high);
    else begin
      $display("FAIL  %-28s %12.6g %-3s (%.6g to %.6g)", name, value, unit, low, high);
      failures++;
    end
  endtask

  // every idd of the window within low to high
  task automatic check_idd(string name, real low, real high);
    if (idd_min >= low && idd_max <= high)
      $display("ok    %-28s %12.6g to %.6g A (%.6g to %.6g)", name, idd_min, idd_max, low, high);
    else begin
      $display("FAIL  %-28s %12.6g to %.6g A (%.6g to %.6g)", name, idd_min, idd_max, low, high);
      failures++;
    end
  endtask

  task automatic check_true(string name, bit condition);
    if (condition)
      $display("ok    %s", name);
    else begin
      $display("FAIL  %s", name);
      failures++;
    end
  endtask

  task automatic open_window();
    dft_re       = 0.0;
    dft_im       = 0.0;
    peak_rfout   = 0.0;
    idd_min      = 1.0e30;
    idd_max      = -1.0e30;
    samples      = 0;
    last_outside = -1.0;
  endtask

  // The model updates on whole samples, so the testbench reads and drives half
  // a sample later to stay clear of its updates.
  task automatic advance(int count);
    real t, phase;
    repeat (count) begin
      #(SAMPLE_PS);
      t = $realtime;

      if (!unknown_expected && (rfout != rfout || idd != idd || $isunknown(en) || $isunknown(lp))) begin
        $display("FAIL  unknown at %0.3f ns: rfout = %g, idd = %g, en = %b, lp = %b",
                 t / 1.0e3, rfout, idd, en, lp);
        $fatal(1, "unknown output or logic level");
      end

      phase   = 2.0e-12 * PI * freq_hz * t;
      dft_re += rfout * $cos(phase);
      dft_im -= rfout * $sin(phase);
      if ($abs(rfout) > peak_rfout)
        peak_rfout = $abs(rfout);
      if (idd < idd_min)
        idd_min = idd;
      if (idd > idd_max)
        idd_max = idd;
      if (!(idd >= band_low && idd <= band_high))
        last_outside = t;
      samples++;

      rfin = tone_v * $sin(phase);
    end
  endtask

  task automatic advance_to(real t);
    advance($rtoi((t - $realtime) / SAMPLE_PS) + 1);
  endtask

  function automatic real tone_amplitude();
    return 2.0 * $sqrt(dft_re * dft_re + dft_im * dft_im) / samples;
  endfunction

  // gain over whole periods of the tone, and idd alongside
  task automatic measure_gain(string label, real expected_db, real expected_idd);
    open_window();
    advance($rtoi(TONE_PERIODS / (freq_hz * SAMPLE_PS * 1.0e-12) + 0.5));
    check({"gain_db at ", label}, 20.0 * $log10(tone_amplitude() / tone_v),
          expected_db - GAIN_TOL_DB, expected_db + GAIN_TOL_DB, "dB");
    check_idd({"idd_on_a at ", label}, 0.999 * expected_idd, 1.001 * expected_idd);
  endtask

  // Time from an edge at edge_ps to idd within 1% of final, read up to until_ps.
  // The check admits the model's sampling, a sample late at most.
  task automatic check_settling(string name, real edge_ps, real final_idd, real until_ps, real expected_ns);
    band_low  = final_idd - BAND * $abs(final_idd);
    band_high = final_idd + BAND * $abs(final_idd);
    open_window();
    advance_to(until_ps);
    check(name, (last_outside + SAMPLE_PS / 2.0 - edge_ps) / 1.0e3,
          EARLY_FRACTION * expected_ns, expected_ns + SAMPLE_PS / 1.0e3, "ns");
    band_low  = -1.0e30;
    band_high = 1.0e30;
  endtask

  // ============================================================================
  // Sequence
  // ============================================================================

  real expected_db, expected_lp_db, expected_fraction, enabled_amplitude, edge_ps;
  real outside_supply[2] = '{1.9, 2.6};

  initial begin
    params_file  = parameter_file();
    freq_hz      = parameter_real(params_file, "freq_hz");
    z0_ohm       = parameter_real(params_file, "z0_ohm");
    wake_ns      = parameter_real(params_file, "wake_ns");
    off_ns       = parameter_real(params_file, "off_ns");
    idd_on_a     = parameter_real(params_file, "idd_on_a");
    idd_off_a    = parameter_real(params_file, "idd_off_a");
    input_match  = parameter_abcd(params_file, "in");
    output_match = parameter_abcd(params_file, "out");
    st_y11       = parameter_complex(params_file, "st_y11");
    st_y12       = parameter_complex(params_file, "st_y12");
    st_y21       = parameter_complex(params_file, "st_y21");
    st_y22       = parameter_complex(params_file, "st_y22");
    lp_wake_ns   = parameter_real(params_file, "lp_wake_ns");
    lp_off_ns    = parameter_real(params_file, "lp_off_ns");
    lp_idd_on_a  = parameter_real(params_file, "lp_idd_on_a");
    lp_rise_ns   = parameter_real(params_file, "lp_rise_ns");
    lp_fall_ns   = parameter_real(params_file, "lp_fall_ns");
    lp_st_y11    = parameter_complex(params_file, "lp_st_y11");
    lp_st_y12    = parameter_complex(params_file, "lp_st_y12");
    lp_st_y21    = parameter_complex(params_file, "lp_st_y21");
    lp_st_y22    = parameter_complex(params_file, "lp_st_y22");
    expected_db    = expected_gain_db(st_y11, st_y12, st_y21, st_y22);
    expected_lp_db = expected_gain_db(lp_st_y11, lp_st_y12, lp_st_y21, lp_st_y22);
    $display("tb_beglna: %s, expected gain %.4f dB, %.4f dB with lp high",
             params_file, expected_db, expected_lp_db);

    band_low  = -1.0e30;
    band_high = 1.0e30;
    tone_v    = TONE_V;
    #(SAMPLE_PS / 2.0);

    // disabled from time zero
    open_window();
    advance(1000);
    check_idd("idd_off_a from time zero", 0.999 * idd_off_a, 1.001 * idd_off_a);
    check("rfout peak, disabled", peak_rfout, 0.0, 0.0, "V");

    // wake-up at 2.2 V
    en   = 1'b1;
    edge_ps = $realtime;
    open_window();
    band_low  = (1.0 - BAND) * idd_on_a;
    band_high = (1.0 + BAND) * idd_on_a;
    advance_to(edge_ps + 0.5e3 * wake_ns);
    check("current at half the wake time", (idd - idd_off_a) / (idd_on_a - idd_off_a),
          0.895, 0.905, "");
    advance_to(edge_ps + 2.0e3 * wake_ns);
    check("wake_ns from idd", (last_outside + SAMPLE_PS / 2.0 - edge_ps) / 1.0e3,
          EARLY_FRACTION * wake_ns, wake_ns + SAMPLE_PS / 1.0e3, "ns");
    band_low  = -1.0e30;
    band_high = 1.0e30;

    // gain at both ends of the supply
    measure_gain("2.2 V", expected_db, idd_on_a);
    enabled_amplitude = tone_amplitude();
    vdd = 2.0;
    advance(10);
    measure_gain("2.0 V", expected_db, idd_on_a);
    vdd = 2.4;
    advance(10);
    measure_gain("2.4 V", expected_db, idd_on_a);

    // supply outside its range
    foreach (outside_supply[k]) begin
      vdd = outside_supply[k];
      unknown_expected = 1'b1;
      advance(3);
      check_true($sformatf("NaN on rfout and idd at vdd = %.1f V", vdd), is_nan(rfout) && is_nan(idd));
      vdd = 2.2;
      advance(2);
      check_true("outputs known again at vdd = 2.2 V", !is_nan(rfout) && !is_nan(idd));
      unknown_expected = 1'b0;
    end

    // power-down
    en   = 1'b0;
    edge_ps = $realtime;
    open_window();
    band_low  = -1.0e30;
    band_high = idd_off_a + BAND * (idd_on_a - idd_off_a);
    advance_to(edge_ps + 6.0e3 * off_ns);
    check("off_ns from idd", (last_outside + SAMPLE_PS / 2.0 - edge_ps) / 1.0e3,
          EARLY_FRACTION * off_ns, off_ns + SAMPLE_PS / 1.0e3, "ns");
    band_high = 1.0e30;
    open_window();
    advance(1000);
    check_idd("idd_off_a after power-down", 0.99 * idd_off_a, 1.01 * idd_off_a);
    check("rfout peak after power-down", peak_rfout / enabled_amplitude, 0.0, 1.0e-3, "");

    // EN unknown
    unknown_expected = 1'b1;
    en = 1'bx;
    advance(2);
    check_true("NaN on rfout and idd with EN at X", is_nan(rfout) && is_nan(idd));
    en = 1'bz;
    advance(2);
    check_true("NaN on rfout and idd with EN at Z", is_nan(rfout) && is_nan(idd));
    en   = 1'b0;
    edge_ps = $realtime;
    advance_to(edge_ps + 1.0e3 * off_ns + 2.0 * SAMPLE_PS);
    check_true("outputs known an off time after EN returns low", !is_nan(rfout) && !is_nan(idd));

    // an X on EN between two samples
    en = 1'bx;
    #(SAMPLE_PS / 4.0);
    en      = 1'b0;
    edge_ps = $realtime;
    #(SAMPLE_PS * 3.0 / 4.0);
    advance(2);
    check_true("NaN on rfout and idd after EN is X between samples", is_nan(rfout) && is_nan(idd));
    advance_to(edge_ps + 1.0e3 * off_ns + 2.0 * SAMPLE_PS);
    check_true("outputs known an off time after that", !is_nan(rfout) && !is_nan(idd));
    unknown_expected = 1'b0;
    advance(100);

    // lp raised while disabled, once the turn-off has died away
    advance_to($realtime + 10.0e3 * off_ns);
    lp = 1'b1;
    open_window();
    advance(1000);
    check_idd("idd_off_a after lp rises, disabled", 0.999 * idd_off_a, 1.001 * idd_off_a);
    check("rfout peak after lp rises, disabled", peak_rfout / enabled_amplitude, 0.0, 1.0e-3, "");

    // wake-up with lp high
    en      = 1'b1;
    edge_ps = $realtime;
    check_settling("lp_wake_ns from idd", edge_ps, lp_idd_on_a, edge_ps + 2.0e3 * lp_wake_ns, lp_wake_ns);
    measure_gain("lp high", expected_lp_db, lp_idd_on_a);

    // lp falls and rises while enabled. The wake-up is left to settle far inside
    // the band first, because its tail would shift the lp edges' crossings.
    advance_to(edge_ps + 5.0e3 * lp_wake_ns);
    lp      = 1'b0;
    edge_ps = $realtime;
    check_settling("lp_fall_ns from idd", edge_ps, idd_on_a, edge_ps + 6.0e3 * lp_fall_ns, lp_fall_ns);
    measure_gain("lp low after lp falls", expected_db, idd_on_a);

    // An exponential that ends within 1% of its new value at the switch time has
    // covered 1 - sqrt(new / (100 step)) of the step at half that time.
    lp      = 1'b1;
    edge_ps = $realtime;
    advance_to(edge_ps + 0.5e3 * lp_rise_ns);
    expected_fraction = 1.0 - $sqrt(lp_idd_on_a / (100.0 * $abs(lp_idd_on_a - idd_on_a)));
    check("current at half the lp rise time", (idd - idd_on_a) / (lp_idd_on_a - idd_on_a),
          expected_fraction - 0.005, expected_fraction + 0.005, "");
    check_settling("lp_rise_ns from idd", edge_ps, lp_idd_on_a, edge_ps + 6.0e3 * lp_rise_ns, lp_rise_ns);
    measure_gain("lp high after lp rises", expected_lp_db, lp_idd_on_a);

    // power-down with lp high
    en      = 1'b0;
    edge_ps = $realtime;
    open_window();
    band_high = idd_off_a + BAND * (lp_idd_on_a - idd_off_a);
    advance_to(edge_ps + 6.0e3 * lp_off_ns);
    check("lp_off_ns from idd", (last_outside + SAMPLE_PS / 2.0 - edge_ps) / 1.0e3,
          EARLY_FRACTION * lp_off_ns, lp_off_ns + SAMPLE_PS / 1.0e3, "ns");
    band_high = 1.0e30;

    // lp falls while disabled, and the next wake-up is in the normal mode
    advance_to(edge_ps + 10.0e3 * lp_off_ns);
    lp = 1'b0;
    open_window();
    advance(1000);
    check_idd("idd_off_a after lp falls, disabled", 0.999 * idd_off_a, 1.001 * idd_off_a);
    en      = 1'b1;
    edge_ps = $realtime;
    check_settling("wake_ns from idd after lp fell, disabled", edge_ps, idd_on_a,
                   edge_ps + 2.0e3 * wake_ns, wake_ns);
    measure_gain("lp low after wake-up", expected_db, idd_on_a);

    // lp unknown while enabled, then high for a whole rise time before the outputs are known
    unknown_expected = 1'b1;
    lp = 1'bx;
    advance(2);
    check_true("NaN on rfout and idd with lp at X", is_nan(rfout) && is_nan(idd));
    lp = 1'bz;
    advance(2);
    check_true("NaN on rfout and idd with lp at Z", is_nan(rfout) && is_nan(idd));
    lp      = 1'b1;
    edge_ps = $realtime;
    advance_to(edge_ps + 0.5e3 * lp_rise_ns);
    check_true("NaN on rfout and idd half an lp rise time after lp is known", is_nan(rfout) && is_nan(idd));
    advance_to(edge_ps + 1.0e3 * lp_rise_ns + 2.0 * SAMPLE_PS);
    check_true("outputs known an lp rise time after lp is known", !is_nan(rfout) && !is_nan(idd));
    unknown_expected = 1'b0;
    advance_to(edge_ps + 6.0e3 * lp_rise_ns);
    measure_gain("lp high after lp was X", expected_lp_db, lp_idd_on_a);

    // lp unknown while disabled, known again at once
    en = 1'b0;
    advance_to($realtime + 10.0e3 * lp_off_ns);
    unknown_expected = 1'b1;
    lp = 1'bx;
    advance(2);
    check_true("NaN on rfout and idd with lp at X, disabled", is_nan(rfout) && is_nan(idd));
    lp = 1'b0;
    advance(2);
    check_true("outputs known as lp returns low, disabled", !is_nan(rfout) && !is_nan(idd));
    unknown_expected = 1'b0;
    advance(100);

    if (failures != 0) begin
      $display("FAIL  %0d checks", failures);
      $fatal(1, "tb_beglna failed");
    end
    $display("PASS");
    $finish(0);
  end

endmodule
