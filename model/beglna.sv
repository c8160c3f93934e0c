// ------------------------------------------------------------------------------
// beglna.sv   timed real-number model of the LNA macro
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

package beglna_pkg;

  // ============================================================================
  // Complex numbers
  // ============================================================================

  // Icarus has no unpacked structs, so a complex number is a small class.
  class complex;
    real re;
    real im;

    function new(real re = 0.0, real im = 0.0);
      this.re = re;
      this.im = im;
    endfunction
  endclass

  function automatic complex cnum(real re, real im);
    complex z = new(re, im);
    return z;
  endfunction

  function automatic complex cadd(complex a, complex b);
    return cnum(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex csub(complex a, complex b);
    return cnum(a.re - b.re, a.im - b.im);
  endfunction

  function automatic complex cmul(complex a, complex b);
    return cnum(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic complex cdiv(complex a, complex b);
    real norm = b.re * b.re + b.im * b.im;
    return cnum((a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm);
  endfunction

  function automatic complex cscale(complex a, real k);
    return cnum(k * a.re, k * a.im);
  endfunction

  function automatic complex cneg(complex a);
    return cnum(-a.re, -a.im);
  endfunction

  function automatic real cabs(complex a);
    return $sqrt(a.re * a.re + a.im * a.im);
  endfunction

  // ============================================================================
  // Two-port matrices
  // ============================================================================

  class abcd;
    complex a;
    complex b;
    complex c;
    complex d;

    function new(complex a, complex b, complex c, complex d);
      this.a = a;
      this.b = b;
      this.c = c;
      this.d = d;
    endfunction
  endclass

  function automatic abcd cascade(abcd x, abcd y);
    abcd m = new(cadd(cmul(x.a, y.a), cmul(x.b, y.c)),
                 cadd(cmul(x.a, y.b), cmul(x.b, y.d)),
                 cadd(cmul(x.c, y.a), cmul(x.d, y.c)),
                 cadd(cmul(x.c, y.b), cmul(x.d, y.d)));
    return m;
  endfunction

  // A = -y22/y21, B = -1/y21, C = -det(Y)/y21, D = -y11/y21
  function automatic abcd y_to_abcd(complex y11, complex y12, complex y21, complex y22);
    complex minus_y21 = cneg(y21);
    complex det       = csub(cmul(y11, y22), cmul(y12, y21));
    abcd    m         = new(cdiv(y22, minus_y21), cdiv(cnum(1.0, 0.0), minus_y21),
                            cdiv(det, minus_y21), cdiv(y11, minus_y21));
    return m;
  endfunction

  // S21 = 2 / (A + B/Z0 + C Z0 + D)
  function automatic complex transducer_s21(abcd m, real z0);
    return cdiv(cnum(2.0, 0.0),
                cadd(cadd(m.a, cscale(m.b, 1.0 / z0)), cadd(cscale(m.c, z0), m.d)));
  endfunction

  // Yin = (C ZL + D) / (A ZL + B)
  function automatic complex input_admittance(abcd m, real z_load);
    return cdiv(cadd(cscale(m.c, z_load), m.d), cadd(cscale(m.a, z_load), m.b));
  endfunction

  // ============================================================================
  // Parameter file
  // ============================================================================

  // every name that a parameter file holds, no more and no fewer
  const string PARAMETER_NAMES[] = '{
    "corner", "vdd_v", "temp_c", "freq_hz", "z0_ohm",
    "in_a_re", "in_a_im", "in_b_re", "in_b_im", "in_c_re", "in_c_im", "in_d_re", "in_d_im",
    "st_y11_re", "st_y11_im", "st_y12_re", "st_y12_im",
    "st_y21_re", "st_y21_im", "st_y22_re", "st_y22_im",
    "out_a_re", "out_a_im", "out_b_re", "out_b_im", "out_c_re", "out_c_im", "out_d_re", "out_d_im",
    "st_vip3_v", "nf_db", "wake_ns", "off_ns", "idd_on_a", "idd_off_a",
    "lp_st_y11_re", "lp_st_y11_im", "lp_st_y12_re", "lp_st_y12_im",
    "lp_st_y21_re", "lp_st_y21_im", "lp_st_y22_re", "lp_st_y22_im",
    "lp_st_vip3_v", "lp_nf_db", "lp_wake_ns", "lp_off_ns", "lp_idd_on_a", "lp_rise_ns", "lp_fall_ns"
  };

  function automatic bit known_parameter(string name);
    foreach (PARAMETER_NAMES[k])
      if (PARAMETER_NAMES[k] == name)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit blank(byte c);
    return c == " " || c == "\t" || c == "\n" || c == 8'd13;
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && blank(text[first]))
      first++;
    while (last >= first && blank(text[last]))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  function automatic bit one_word(string text);
    if (text.len() == 0)
      return 1'b0;
    for (int k = 0; k < text.len(); k++)
      if (blank(text[k]) || text[k] == "=")
        return 1'b0;
    return 1'b1;
  endfunction

  // text of a line without its comment and surrounding blanks
  function automatic string content(string line);
    for (int k = 0; k < line.len(); k++)
      if (line[k] == "#") begin
        if (k == 0)
          return "";
        return trim(line.substr(0, k - 1));
      end
    return trim(line);
  endfunction

  function automatic int equal_sign(string text);
    for (int k = 0; k < text.len(); k++)
      if (text[k] == "=")
        return k;
    return -1;
  endfunction

  function automatic string key_of(string text);
    int equal = equal_sign(text);
    if (equal <= 0)
      return "";
    return trim(text.substr(0, equal - 1));
  endfunction

  function automatic string value_of(string text);
    int equal = equal_sign(text);
    if (equal < 0 || equal == text.len() - 1)
      return "";
    return trim(text.substr(equal + 1, text.len() - 1));
  endfunction

  function automatic bit well_formed(string text);
    return one_word(key_of(text)) && one_word(value_of(text));
  endfunction

  function automatic bit is_number(string text);
    real   value;
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1)
      return 1'b0;
    return value == value && value - value == 0.0;
  endfunction

  function automatic real number_of(string text);
    real value;
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  // Whole-file check: every line parsed, every name known and given once, every
  // value but the corner's a finite number
  function automatic void check_parameters(string file);
    int    fd;
    int    line_number = 0;
    string line, text, name, seen[$];

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "parameter file %s cannot be opened", file);
    while ($fgets(line, fd) != 0) begin
      line_number++;
      text = content(line);
      if (text == "")
        continue;
      if (!well_formed(text))
        $fatal(1, "%s:%0d: not a 'name = value' line: %s", file, line_number, text);
      name = key_of(text);
      if (!known_parameter(name))
        $fatal(1, "%s:%0d: unknown parameter %s", file, line_number, name);
      foreach (seen[k])
        if (seen[k] == name)
          $fatal(1, "%s:%0d: %s is given twice", file, line_number, name);
      seen.push_back(name);
      if (name != "corner" && !is_number(value_of(text)))
        $fatal(1, "%s:%0d: %s = %s is not a finite number", file, line_number, name, value_of(text));
    end
    $fclose(fd);
  endfunction

  function automatic string parameter_text(string file, string name);
    int    fd;
    string line, text;

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "parameter file %s cannot be opened", file);
    while ($fgets(line, fd) != 0) begin
      text = content(line);
      if (well_formed(text) && key_of(text) == name) begin
        $fclose(fd);
        return value_of(text);
      end
    end
    $fclose(fd);
    $fatal(1, "%s: parameter %s is missing", file, name);
    return "";
  endfunction

  function automatic real parameter_real(string file, string name);
    string text = parameter_text(file, name);
    if (!is_number(text))
      $fatal(1, "%s: %s = %s is not a finite number", file, name, text);
    return number_of(text);
  endfunction

  function automatic complex parameter_complex(string file, string name);
    return cnum(parameter_real(file, {name, "_re"}), parameter_real(file, {name, "_im"}));
  endfunction

  function automatic abcd parameter_abcd(string file, string prefix);
    abcd m = new(parameter_complex(file, {prefix, "_a"}), parameter_complex(file, {prefix, "_b"}),
                 parameter_complex(file, {prefix, "_c"}), parameter_complex(file, {prefix, "_d"}));
    return m;
  endfunction

  function automatic string parameter_file();
    string file;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "no parameter file: give +params=FILE");
    check_parameters(file);
    return file;
  endfunction

endpackage

// ==============================================================================
// Model
// ==============================================================================

// The figures come from one parameter file, which holds one corner at freq_hz,
// in the normal mode and with lp high. The gain is flat in frequency, and the
// supply moves no figure inside its range.
module beglna #(
  parameter real SAMPLE_PS = 1.0,
  parameter bit  NOISE     = 1'b0
) (
  input  real  rfin,
  output real  rfout,
  input  logic en,
  input  logic lp,
  input  real  vdd,
  output real  idd
);

  import beglna_pkg::*;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_K      = 290.0;
  localparam real VDD_MIN   = 1.98;
  localparam real VDD_MAX   = 2.42;
  localparam real MODE_STEP = 0.1;      // least change of gain and current between modes

  // ============================================================================
  // Parameters
  // ============================================================================

  // Arrays are indexed by the mode, 0 with lp low and 1 with lp high.
  string  params_file;
  string  corner, prefix;
  real    vdd_v, temp_c, freq_hz, z0_ohm, idd_off_a, lp_rise_ns, lp_fall_ns;
  real    st_vip3_v[2], nf_db[2], wake_ns[2], off_ns[2], idd_on_a[2];
  abcd    input_match, output_match, stage;
  complex st_y11, st_y12, st_y21, st_y22;

  // ============================================================================
  // Derived figures
  // ============================================================================

  complex s21;
  complex stage_admittance;   // into the stage, with the output match and load
  complex input_transfer;     // stage input voltage over the incident wave at RFIN
  real    gain[2];            // |S21|
  real    input_gain[2];      // |input_transfer|
  real    a3[2];              // cubic coefficient at the stage input, a1 = 1
  real    v_limit[2];         // stage input amplitude where the cubic turns over
  real    y_limit[2];         // its output there
  real    iip3_dbm[2];        // available power at RFIN
  real    noise_rms[2];       // incident wave at RFIN
  real    tau_on_ps[2], tau_off_ps[2];
  real    gain_switch_ps[2];  // time constants of an lp edge into each mode
  real    current_switch_ps[2];
  bit     noisy;
  integer seed;
  bit     ready = 1'b0;

  // time constant of a step from one value to another that ends within 1% of
  // the new value after time_ns
  function automatic real settling_tau_ps(real time_ns, real from, real to);
    return time_ns * 1.0e3 / $ln(100.0 * $abs(to - from) / $abs(to));
  endfunction

  function automatic real later(real a, real b);
    return a > b ? a : b;
  endfunction

  // ============================================================================
  // Enable and mode state
  // ============================================================================

  // Real ports carry no X, so an unknown state drives NaN.
  real  not_a_number    = $bitstoreal(64'h7FF8_0000_0000_0000);

  // powered down before time zero
  logic enabled         = 1'b0;
  logic start_known     = 1'b1;
  real  target          = 0.0;
  real  tau_ps          = 1.0;
  real  edge_time       = 0.0;
  real  start_fraction  = 0.0;
  real  known_from      = 0.0;

  // mode in force, with the gain and enabled current settling towards its own
  int   mode            = 0;
  logic lp_known        = 1'b1;
  real  gain_start, gain_target, current_start, current_target;
  real  gain_tau_ps     = 1.0;
  real  current_tau_ps  = 1.0;
  real  mode_time       = 0.0;

  // events between samples, looked at on the next sample
  logic en_changed      = 1'b1;
  logic en_went_unknown = 1'b0;
  logic lp_changed      = 1'b1;
  logic lp_went_unknown = 1'b0;
  logic supply_changed  = 1'b1;
  logic supply_ok       = 1'b1;
  logic outputs_known   = 1'b0;
  real  en_time         = 0.0;
  real  lp_time         = 0.0;

  real  now, fraction, gain_now, current_now, wave, x, y;

  // ============================================================================
  // Set-up
  // ============================================================================

  initial begin
    params_file = parameter_file();
    corner      = parameter_text(params_file, "corner");
    vdd_v       = parameter_real(params_file, "vdd_v");
    temp_c      = parameter_real(params_file, "temp_c");
    freq_hz     = parameter_real(params_file, "freq_hz");
    z0_ohm      = parameter_real(params_file, "z0_ohm");
    idd_off_a   = parameter_real(params_file, "idd_off_a");
    lp_rise_ns  = parameter_real(params_file, "lp_rise_ns");
    lp_fall_ns  = parameter_real(params_file, "lp_fall_ns");

    input_match  = parameter_abcd(params_file, "in");
    output_match = parameter_abcd(params_file, "out");

    if (z0_ohm <= 0.0 || lp_rise_ns <= 0.0 || lp_fall_ns <= 0.0)
      $fatal(1, "%s: z0_ohm, lp_rise_ns and lp_fall_ns must be positive", params_file);

    for (int k = 0; k < 2; k++) begin
      prefix       = k ? "lp_" : "";
      st_vip3_v[k] = parameter_real(params_file, {prefix, "st_vip3_v"});
      nf_db[k]     = parameter_real(params_file, {prefix, "nf_db"});
      wake_ns[k]   = parameter_real(params_file, {prefix, "wake_ns"});
      off_ns[k]    = parameter_real(params_file, {prefix, "off_ns"});
      idd_on_a[k]  = parameter_real(params_file, {prefix, "idd_on_a"});
      st_y11       = parameter_complex(params_file, {prefix, "st_y11"});
      st_y12       = parameter_complex(params_file, {prefix, "st_y12"});
      st_y21       = parameter_complex(params_file, {prefix, "st_y21"});
      st_y22       = parameter_complex(params_file, {prefix, "st_y22"});

      if (st_vip3_v[k] <= 0.0 || nf_db[k] < 0.0 || wake_ns[k] <= 0.0 || off_ns[k] <= 0.0)
        $fatal(1, "%s: %sst_vip3_v, %swake_ns and %soff_ns must be positive and %snf_db not negative",
               params_file, prefix, prefix, prefix, prefix);

      // input match x stage x output match between z0_ohm terminations
      stage   = y_to_abcd(st_y11, st_y12, st_y21, st_y22);
      s21     = transducer_s21(cascade(cascade(input_match, stage), output_match), z0_ohm);
      gain[k] = cabs(s21);

      // V1/a = 2 / (A + B Ys + Z0 (C + D Ys)) for the input match (A B C D) loaded by
      // the stage admittance Ys, with a the incident wave and V1 the stage input
      stage_admittance = input_admittance(cascade(stage, output_match), z0_ohm);
      input_transfer   = cdiv(cnum(2.0, 0.0),
                              cadd(cadd(input_match.a, cmul(input_match.b, stage_admittance)),
                                   cscale(cadd(input_match.c, cmul(input_match.d, stage_admittance)),
                                          z0_ohm)));
      input_gain[k]    = cabs(input_transfer);

      // IP3 amplitude A of y = x - a3 x^3 is sqrt(4 / (3 a3)); the incident wave of
      // amplitude v carries v^2 / (2 Z0) of available power
      a3[k]       = 4.0 / (3.0 * st_vip3_v[k] ** 2);
      v_limit[k]  = st_vip3_v[k] / 2.0;
      y_limit[k]  = v_limit[k] - a3[k] * v_limit[k] ** 3;
      iip3_dbm[k] = 10.0 * $log10((st_vip3_v[k] / input_gain[k]) ** 2 / (2.0 * z0_ohm) / 1.0e-3);

      // An incident wave of mean square a^2 delivers a^2 / Z0 into a matched load, so
      // the added noise (F - 1) k T0 B takes a variance of (F - 1) k T0 Z0 B, with
      // B = 1 / (2 dt) for independent samples dt apart. The noise is a wave, not an
      // open-circuit voltage, which would take four times as much.
      noise_rms[k] = $sqrt((10.0 ** (nf_db[k] / 10.0) - 1.0) * BOLTZMANN * T0_K * z0_ohm
                           / (2.0 * SAMPLE_PS * 1.0e-12));

      tau_on_ps[k]  = wake_ns[k] * 1.0e3 / $ln(100.0);
      tau_off_ps[k] = off_ns[k] * 1.0e3 / $ln(100.0);
    end

    // An lp edge moves the gain and the current by about half their new values,
    // not by all of them as an EN edge does, so each time constant is set for 1%
    // of the new value at the measured switch time.
    foreach (gain[k])
      if ($abs(gain[1] - gain[0]) <= MODE_STEP * gain[k]
          || $abs(idd_on_a[1] - idd_on_a[0]) <= MODE_STEP * $abs(idd_on_a[k]))
        $fatal(1, "%s: the gain and the enabled current of the two modes must differ by more than %g%%",
               params_file, 100.0 * MODE_STEP);
    gain_switch_ps[1]    = settling_tau_ps(lp_rise_ns, gain[0], gain[1]);
    gain_switch_ps[0]    = settling_tau_ps(lp_fall_ns, gain[1], gain[0]);
    current_switch_ps[1] = settling_tau_ps(lp_rise_ns, idd_on_a[0], idd_on_a[1]);
    current_switch_ps[0] = settling_tau_ps(lp_fall_ns, idd_on_a[1], idd_on_a[0]);

    // +noise=1 adds the noise in every instance, on top of NOISE
    if (!$value$plusargs("noise=%d", noisy))
      noisy = 1'b0;
    noisy = noisy || NOISE;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;

    ready = 1'b1;
  end

  // ============================================================================
  // Sample clock
  // ============================================================================

  always @(en) begin
    en_time    = $realtime;
    en_changed = 1'b1;
    if ($isunknown(en))
      en_went_unknown = 1'b1;
  end

  always @(lp) begin
    lp_time    = $realtime;
    lp_changed = 1'b1;
    if ($isunknown(lp))
      lp_went_unknown = 1'b1;
  end

  always @(vdd)
    supply_changed = 1'b1;

  initial begin
    wait (ready);
    forever begin
      #(SAMPLE_PS);
      now = $realtime;

      // lp edges, ahead of EN so that EN rising in the same sample wakes in the new mode
      if (lp_changed) begin
        if (lp_went_unknown || $isunknown(lp)) begin
          if (lp_known === 1'b1)
            $warning("beglna: lp is unknown at %0.3f ns", now / 1.0e3);
          lp_known = 1'b0;
        end
        if (!$isunknown(lp)) begin
          if (enabled !== 1'b1) begin
            // powered down, so nothing settles
            gain_start    = gain[lp];
            current_start = idd_on_a[lp];
          end else if (lp_known === 1'b0) begin
            // The mode before lp became known is not, so the gain and current start
            // from the other mode's and the outputs stay unknown for a switch time.
            gain_start    = gain[!lp];
            current_start = idd_on_a[!lp];
            known_from    = later(known_from, lp_time + 1.0e3 * (lp ? lp_rise_ns : lp_fall_ns));
          end else begin
            gain_start    = gain_target + (gain_start - gain_target)
                            * $exp((mode_time - lp_time) / gain_tau_ps);
            current_start = current_target + (current_start - current_target)
                            * $exp((mode_time - lp_time) / current_tau_ps);
          end
          mode           = lp;
          gain_target    = gain[mode];
          current_target = idd_on_a[mode];
          gain_tau_ps    = gain_switch_ps[mode];
          current_tau_ps = current_switch_ps[mode];
          mode_time      = lp_time;
          lp_known       = 1'b1;
        end
        lp_changed      = 1'b0;
        lp_went_unknown = 1'b0;
      end

      // EN edges
      if (en_changed) begin
        if (en_went_unknown || $isunknown(en)) begin
          if (start_known === 1'b1)
            $warning("beglna: EN is unknown at %0.3f ns", now / 1.0e3);
          start_known = 1'b0;
        end
        if (!$isunknown(en)) begin
          if (start_known === 1'b0) begin
            // The current before EN became known is not, so it starts from the far
            // end and the outputs stay unknown for a whole wake or off time.
            start_fraction = en ? 0.0 : 1.0;
            known_from     = later(known_from, en_time + 1.0e3 * (en ? wake_ns[mode] : off_ns[mode]));
            start_known    = 1'b1;
          end else
            start_fraction = target + (start_fraction - target) * $exp((edge_time - en_time) / tau_ps);
          enabled   = en;
          target    = en ? 1.0 : 0.0;
          tau_ps    = en ? tau_on_ps[mode] : tau_off_ps[mode];
          edge_time = en_time;
        end
        en_changed      = 1'b0;
        en_went_unknown = 1'b0;
      end

      // supply range
      if (supply_changed) begin
        if (vdd >= VDD_MIN && vdd <= VDD_MAX)
          supply_ok = 1'b1;
        else begin
          if (supply_ok)
            $warning("beglna: vdd = %g V is outside %g to %g V at %0.3f ns",
                     vdd, VDD_MIN, VDD_MAX, now / 1.0e3);
          supply_ok = 1'b0;
        end
        supply_changed = 1'b0;
      end

      // Icarus 13 reports any concatenation as unknown, so each bit is tested alone.
      outputs_known = !$isunknown(en) && !$isunknown(lp) && !$isunknown(enabled)
                      && !$isunknown(start_known) && start_known && lp_known && supply_ok;

      // outputs
      if (outputs_known !== 1'b1 || now < known_from) begin
        rfout = not_a_number;
        idd   = not_a_number;
      end else begin
        fraction    = target + (start_fraction - target) * $exp((edge_time - now) / tau_ps);
        gain_now    = gain_target + (gain_start - gain_target) * $exp((mode_time - now) / gain_tau_ps);
        current_now = current_target + (current_start - current_target)
                      * $exp((mode_time - now) / current_tau_ps);
        // unit normal deviate in steps of 1e-6
        wave        = noisy ? rfin + noise_rms[mode] * $dist_normal(seed, 0, 1_000_000) / 1.0e6 : rfin;
        idd         = idd_off_a + (current_now - idd_off_a) * fraction;

        // Stage input, cubic up to where it turns over, flat beyond. The noise and
        // the cubic follow an lp edge at once, and the gain settles.
        x = input_gain[mode] * wave;
        if (x > v_limit[mode])
          y = y_limit[mode];
        else if (x < -v_limit[mode])
          y = -y_limit[mode];
        else
          y = x - a3[mode] * x * x * x;
        rfout = fraction * gain_now / input_gain[mode] * y;
      end
    end
  end

endmodule
