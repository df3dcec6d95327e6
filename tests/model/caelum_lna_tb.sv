// Self-checking testbench of the caelum-lna model against known answers.
`timescale 1ps/1fs

module caelum_lna_tb #(
  parameter string  PARAM_FILE = "tests/cases/model_known.params",
  parameter integer SEED       = 1
);

  localparam real PI        = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0        = 290.0;
  localparam real TS        = 50e-12;
  localparam real STEP_PS   = TS * 1.0e12;
  localparam integer SETTLE = 1000;         // 50 ns, over 200 pole time constants
  localparam integer COUNT  = 400;          // 2 periods of 100 MHz, so every tone here is orthogonal
  localparam integer NOISE_COUNT = 131072;

  // KNOWN VALUES OF model_known.params

  localparam real S21_RE = 8.660254037844386, S21_IM = 5.0;
  localparam real FZ_RE = 3.0e9, FZ_IM = -0.6e9;
  localparam real FP_RE = 0.8e9, FP_IM = 0.12e9;
  localparam real S11_RE = 0.12, S11_IM = -0.09;
  localparam real S12_RE = 0.03, S12_IM = 0.01;
  localparam real S22_RE = -0.2, S22_IM = 0.1;
  localparam real PD_S21_RE = 0.01, PD_S21_IM = -0.03;
  localparam real PD_S11_RE = 0.6, PD_S11_IM = 0.5;
  localparam real PD_S12_RE = 0.02, PD_S12_IM = -0.024;
  localparam real PD_S22_RE = -0.5, PD_S22_IM = 0.7;
  localparam real NF_DB = 2.0;
  localparam real IIP3_DBM = -5.0;
  localparam real IDD_A = 2.5e-3;
  localparam real IPD_A = 5e-6;

  // COMPLEX ARITHMETIC

  function automatic real mul_re(input real x_re, x_im, y_re, y_im);
    return x_re * y_re - x_im * y_im;
  endfunction

  function automatic real mul_im(input real x_re, x_im, y_re, y_im);
    return x_re * y_im + x_im * y_re;
  endfunction

  function automatic real div_re(input real x_re, x_im, y_re, y_im);
    return (x_re * y_re + x_im * y_im) / (y_re * y_re + y_im * y_im);
  endfunction

  function automatic real div_im(input real x_re, x_im, y_re, y_im);
    return (x_im * y_re - x_re * y_im) / (y_re * y_re + y_im * y_im);
  endfunction

  function automatic real magnitude(input real x_re, x_im);
    return $sqrt(x_re * x_re + x_im * x_im);
  endfunction

  function automatic real degrees(input real x_re, x_im);
    return $atan2(x_im, x_re) * 180.0 / PI;
  endfunction

  function automatic real db20(input real x_re, x_im);
    return 20.0 * $log10(magnitude(x_re, x_im));
  endfunction

  function automatic real dbm(input real watts);
    return 10.0 * $log10(watts / 1.0e-3);
  endfunction

  // 1 + j df/f for the zero or the pole f
  function automatic real factor_re(input real offset, f_re, f_im);
    return 1.0 + offset * f_im / (f_re * f_re + f_im * f_im);
  endfunction

  function automatic real factor_im(input real offset, f_re, f_im);
    return offset * f_re / (f_re * f_re + f_im * f_im);
  endfunction

  // S21(df) = s21 (1 + j df/fz) / (1 + j df/fp)
  function automatic real shape_re(input real offset);
    return div_re(factor_re(offset, FZ_RE, FZ_IM), factor_im(offset, FZ_RE, FZ_IM),
                  factor_re(offset, FP_RE, FP_IM), factor_im(offset, FP_RE, FP_IM));
  endfunction

  function automatic real shape_im(input real offset);
    return div_im(factor_re(offset, FZ_RE, FZ_IM), factor_im(offset, FZ_RE, FZ_IM),
                  factor_re(offset, FP_RE, FP_IM), factor_im(offset, FP_RE, FP_IM));
  endfunction

  function automatic real fitted_re(input real offset);
    return mul_re(S21_RE, S21_IM, shape_re(offset), shape_im(offset));
  endfunction

  function automatic real fitted_im(input real offset);
    return mul_im(S21_RE, S21_IM, shape_re(offset), shape_im(offset));
  endfunction

  // CHECKS

  task automatic check(input string name, input real got, input real expected, input real tolerance);
    $display("%-34s %14.7g  expected %14.7g +- %.3g", name, got, expected, tolerance);
    if (!(got - expected <= tolerance && expected - got <= tolerance))
      $fatal(1, "caelum_lna_tb: %s = %g, expected %g within %g", name, got, expected, tolerance);
  endtask

  // the phase difference is taken from the quotient, so that it never wraps
  task automatic check_phasor(input string name, input real got_re, got_im, expected_re, expected_im,
                              input real tolerance_db, tolerance_deg);
    check({name, " (dB)"}, db20(got_re, got_im), db20(expected_re, expected_im), tolerance_db);
    check({name, " (deg off)"},
          degrees(div_re(got_re, got_im, expected_re, expected_im),
                  div_im(got_re, got_im, expected_re, expected_im)), 0.0, tolerance_deg);
  endtask

  // DEVICES UNDER TEST

  logic pd = 1'b0;
  real a1_re = 0.0, a1_im = 0.0, a2_re = 0.0, a2_im = 0.0;
  real b1_re, b1_im, b2_re, b2_im, i_vcc;
  real noisy_b1_re, noisy_b1_im, noisy_b2_re, noisy_b2_im, noisy_i_vcc;

  caelum_lna #(.PARAM_FILE(PARAM_FILE), .TS(TS), .SEED(SEED), .NOISE(0)) dut (
    .pd(pd), .a1_re(a1_re), .a1_im(a1_im), .b1_re(b1_re), .b1_im(b1_im),
    .a2_re(a2_re), .a2_im(a2_im), .b2_re(b2_re), .b2_im(b2_im), .i_vcc(i_vcc)
  );

  caelum_lna #(.PARAM_FILE(PARAM_FILE), .TS(TS), .SEED(SEED), .NOISE(1)) noisy (
    .pd(pd), .a1_re(a1_re), .a1_im(a1_im), .b1_re(noisy_b1_re), .b1_im(noisy_b1_im),
    .a2_re(a2_re), .a2_im(a2_im), .b2_re(noisy_b2_re), .b2_im(noisy_b2_im), .i_vcc(noisy_i_vcc)
  );

  // STIMULUS AND CORRELATION

  // a1 carries up to two tones and a2 one, and b1 and b2 are correlated at four offsets
  real a1_amplitude [0:1];
  real a1_offset    [0:1];
  real a2_amplitude, a2_offset;
  real offsets      [0:3];
  real b1_phasor_re [0:3], b1_phasor_im [0:3];
  real b2_phasor_re [0:3], b2_phasor_im [0:3];

  task automatic set_tones(input real amplitude_1, offset_1, amplitude_2, offset_2,
                           input real load_amplitude, load_offset);
    a1_amplitude[0] = amplitude_1;
    a1_offset[0] = offset_1;
    a1_amplitude[1] = amplitude_2;
    a1_offset[1] = offset_2;
    a2_amplitude = load_amplitude;
    a2_offset = load_offset;
  endtask

  task automatic set_offsets(input real offset_0, offset_1, offset_2, offset_3);
    offsets[0] = offset_0;
    offsets[1] = offset_1;
    offsets[2] = offset_2;
    offsets[3] = offset_3;
  endtask

  // The bench runs half a step off the model's grid, so b1 and b2 read after each wait answer the
  // a1 and a2 written before it.
  task automatic run_tones;
    real theta;
    for (integer i = 0; i < 4; i++) begin
      b1_phasor_re[i] = 0.0;
      b1_phasor_im[i] = 0.0;
      b2_phasor_re[i] = 0.0;
      b2_phasor_im[i] = 0.0;
    end

    for (integer k = 0; k < SETTLE + COUNT; k++) begin
      a1_re = 0.0;
      a1_im = 0.0;
      for (integer tone = 0; tone < 2; tone++) begin
        theta = 2.0 * PI * a1_offset[tone] * TS * k;
        a1_re += a1_amplitude[tone] * $cos(theta);
        a1_im += a1_amplitude[tone] * $sin(theta);
      end
      theta = 2.0 * PI * a2_offset * TS * k;
      a2_re = a2_amplitude * $cos(theta);
      a2_im = a2_amplitude * $sin(theta);

      #(STEP_PS);

      if (k >= SETTLE)
        for (integer i = 0; i < 4; i++) begin
          theta = 2.0 * PI * offsets[i] * TS * k;
          b1_phasor_re[i] += (b1_re * $cos(theta) + b1_im * $sin(theta)) / COUNT;
          b1_phasor_im[i] += (b1_im * $cos(theta) - b1_re * $sin(theta)) / COUNT;
          b2_phasor_re[i] += (b2_re * $cos(theta) + b2_im * $sin(theta)) / COUNT;
          b2_phasor_im[i] += (b2_im * $cos(theta) - b2_re * $sin(theta)) / COUNT;
        end
    end
  endtask

  // TESTS

  real amplitude, iip3_w, s21_power, bandwidth, noise_factor;
  real offset;
  string name;
  real phase, product_re, product_im, square_re, square_im, scale, expected_re, expected_im;
  real im3_low_dbm [0:1], iip3_low_dbm, iip3_high_dbm;
  real small_re, small_im, large_re, large_im;
  real noise_power, noise_power_re, noise_power_im, source_power, tolerance;

  initial begin
    iip3_w = 1.0e-3 * 10.0 ** (IIP3_DBM / 10.0);
    s21_power = S21_RE * S21_RE + S21_IM * S21_IM;
    bandwidth = 1.0 / TS;
    noise_factor = 10.0 ** (NF_DB / 10.0);
    #(STEP_PS / 2.0);

    // fitted response at -40 dBm, where the cubic term takes 1 - abs(S21(df))^2 A^2 / (abs(s21)^2 P) off
    amplitude = $sqrt(1.0e-7);
    for (integer i = 0; i < 3; i++) begin
      offset = (i - 1) * 100.0e6;
      set_tones(amplitude, offset, 0.0, 0.0, 0.0, 0.0);
      set_offsets(offset, 0.0, 0.0, 0.0);
      run_tones();
      scale = 1.0 - (fitted_re(offset) ** 2 + fitted_im(offset) ** 2) * amplitude ** 2 / s21_power / iip3_w;
      $sformat(name, "gain at %0.0f MHz", offset / 1.0e6);
      check_phasor(name, b2_phasor_re[0] / amplitude, b2_phasor_im[0] / amplitude,
                   scale * fitted_re(offset), scale * fitted_im(offset), 0.01, 0.3);
    end

    // reflections with a2 driven
    set_tones(amplitude, -100.0e6, 0.0, 0.0, 2.0 * amplitude, 200.0e6);
    set_offsets(-100.0e6, 200.0e6, 0.0, 0.0);
    run_tones();
    check_phasor("b1 over a1 (s11)", b1_phasor_re[0] / amplitude, b1_phasor_im[0] / amplitude,
                 S11_RE, S11_IM, 1.0e-6, 1.0e-4);
    check_phasor("b1 over a2 (s12)", b1_phasor_re[1] / amplitude / 2.0, b1_phasor_im[1] / amplitude / 2.0,
                 S12_RE, S12_IM, 1.0e-6, 1.0e-4);
    check_phasor("b2 over a2 (s22)", b2_phasor_re[1] / amplitude / 2.0, b2_phasor_im[1] / amplitude / 2.0,
                 S22_RE, S22_IM, 1.0e-6, 1.0e-4);
    scale = 1.0 - (fitted_re(-100.0e6) ** 2 + fitted_im(-100.0e6) ** 2) * amplitude ** 2 / s21_power / iip3_w;
    check_phasor("b2 over a1 with a2 driven", b2_phasor_re[0] / amplitude, b2_phasor_im[0] / amplitude,
                 scale * fitted_re(-100.0e6), scale * fitted_im(-100.0e6), 0.01, 0.3);
    check("i_vcc, pd low (A)", i_vcc, IDD_A, 1.0e-12);

    // power-down, switching at the pd edge
    pd = 1'b1;
    #(STEP_PS / 4.0);
    check("i_vcc a quarter step after pd rises (A)", i_vcc, IPD_A, 1.0e-12);
    #(STEP_PS * 3.0 / 4.0);
    run_tones();
    check_phasor("pd b2 over a1 (pd_s21)", b2_phasor_re[0] / amplitude, b2_phasor_im[0] / amplitude,
                 PD_S21_RE, PD_S21_IM, 1.0e-6, 1.0e-4);
    check_phasor("pd b1 over a1 (pd_s11)", b1_phasor_re[0] / amplitude, b1_phasor_im[0] / amplitude,
                 PD_S11_RE, PD_S11_IM, 1.0e-6, 1.0e-4);
    check_phasor("pd b1 over a2 (pd_s12)",
                 b1_phasor_re[1] / amplitude / 2.0, b1_phasor_im[1] / amplitude / 2.0,
                 PD_S12_RE, PD_S12_IM, 1.0e-6, 1.0e-4);
    check_phasor("pd b2 over a2 (pd_s22)",
                 b2_phasor_re[1] / amplitude / 2.0, b2_phasor_im[1] / amplitude / 2.0,
                 PD_S22_RE, PD_S22_IM, 1.0e-6, 1.0e-4);
    check("pd isolation (dB)", db20(b2_phasor_re[0], b2_phasor_im[0]) - db20(amplitude, 0.0),
          db20(PD_S21_RE, PD_S21_IM), 1.0e-6);
    check("i_vcc, pd high (A)", i_vcc, IPD_A, 1.0e-12);
    check("noisy b2 with pd high is quiet",
          magnitude(noisy_b2_re - b2_re, noisy_b2_im - b2_im), 0.0, 1.0e-15);

    pd = 1'bx;
    #(STEP_PS / 4.0);
    check("i_vcc is NaN with pd unknown", i_vcc != i_vcc, 1.0, 0.0);
    #(STEP_PS * 3.0 / 4.0);
    pd = 1'b0;
    #(STEP_PS / 4.0);
    check("i_vcc a quarter step after pd falls (A)", i_vcc, IDD_A, 1.0e-12);
    #(STEP_PS * 3.0 / 4.0);

    // IM3 at two levels
    for (integer level = 0; level < 2; level++) begin
      amplitude = $sqrt(1.0e-3 * 10.0 ** ((level == 0 ? -40.0 : -30.0) / 10.0));
      set_tones(amplitude, -100.0e6, amplitude, 100.0e6, 0.0, 0.0);
      set_offsets(-100.0e6, 100.0e6, -300.0e6, 300.0e6);
      run_tones();
      im3_low_dbm[level] = dbm(b2_phasor_re[2] ** 2 + b2_phasor_im[2] ** 2);
    end
    check("IM3 slope (dB/dB)", (im3_low_dbm[1] - im3_low_dbm[0]) / 10.0, 3.0, 0.05);

    iip3_low_dbm = -30.0
                   + (db20(b2_phasor_re[0], b2_phasor_im[0]) - db20(b2_phasor_re[2], b2_phasor_im[2])) / 2.0;
    iip3_high_dbm = -30.0
                    + (db20(b2_phasor_re[1], b2_phasor_im[1]) - db20(b2_phasor_re[3], b2_phasor_im[3])) / 2.0;
    check("IIP3 (dBm)", iip3_low_dbm < iip3_high_dbm ? iip3_low_dbm : iip3_high_dbm, IIP3_DBM, 0.2);

    // the IM3 phase is taken against y1^2 conj(y2), the product that makes it
    square_re = mul_re(b2_phasor_re[0], b2_phasor_im[0], b2_phasor_re[0], b2_phasor_im[0]);
    square_im = mul_im(b2_phasor_re[0], b2_phasor_im[0], b2_phasor_re[0], b2_phasor_im[0]);
    product_re = mul_re(square_re, square_im, b2_phasor_re[1], -b2_phasor_im[1]);
    product_im = mul_im(square_re, square_im, b2_phasor_re[1], -b2_phasor_im[1]);
    phase = degrees(div_re(b2_phasor_re[2], b2_phasor_im[2], product_re, product_im),
                    div_im(b2_phasor_re[2], b2_phasor_im[2], product_re, product_im));
    check("IM3 phase at 2f1-f2 against y1^2 y2* (deg)", phase < 0.0 ? phase + 360.0 : phase, 180.0, 0.5);

    // IM3 = -y1^2 conj(y2) / (abs(s21)^2 P) with the fitted y1 and y2
    square_re = mul_re(fitted_re(-100.0e6), fitted_im(-100.0e6), fitted_re(-100.0e6), fitted_im(-100.0e6));
    square_im = mul_im(fitted_re(-100.0e6), fitted_im(-100.0e6), fitted_re(-100.0e6), fitted_im(-100.0e6));
    scale = -amplitude ** 3 / s21_power / iip3_w;
    expected_re = scale * mul_re(square_re, square_im, fitted_re(100.0e6), -fitted_im(100.0e6));
    expected_im = scale * mul_im(square_re, square_im, fitted_re(100.0e6), -fitted_im(100.0e6));
    check_phasor("IM3 at 2f1-f2", b2_phasor_re[2], b2_phasor_im[2], expected_re, expected_im, 0.02, 0.5);

    // compression at a single tone 10 dB below IIP3, then saturation 10 dB above it
    amplitude = $sqrt(1.0e-7);
    set_tones(amplitude, 0.0, 0.0, 0.0, 0.0, 0.0);
    set_offsets(0.0, 0.0, 0.0, 0.0);
    run_tones();
    small_re = b2_phasor_re[0] / amplitude;
    small_im = b2_phasor_im[0] / amplitude;
    amplitude = $sqrt(iip3_w / 10.0);
    set_tones(amplitude, 0.0, 0.0, 0.0, 0.0, 0.0);
    run_tones();
    large_re = b2_phasor_re[0] / amplitude;
    large_im = b2_phasor_im[0] / amplitude;
    check("gain change 10 dB below IIP3 (dB)", db20(large_re, large_im) - db20(small_re, small_im),
          20.0 * $log10((1.0 - 0.1) / (1.0 - 1.0e-7 / iip3_w)), 0.001);
    amplitude = $sqrt(iip3_w * 10.0);
    set_tones(amplitude, 0.0, 0.0, 0.0, 0.0, 0.0);
    run_tones();
    check("saturated b2 (sqrt(W))", magnitude(b2_phasor_re[0], b2_phasor_im[0]),
          $sqrt(s21_power) * 2.0 / 3.0 * $sqrt(iip3_w / 3.0), 1.0e-9);

    // Output noise of a long seeded run. The model adds only the excess noise, so the source's own
    // abs(s21)^2 k T0 B is added here before the sum is held to abs(s21)^2 k T0 B F.
    set_tones(0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    run_tones();
    noise_power_re = 0.0;
    noise_power_im = 0.0;
    for (integer k = 0; k < NOISE_COUNT; k++) begin
      #(STEP_PS);
      noise_power_re += noisy_b2_re * noisy_b2_re / NOISE_COUNT;
      noise_power_im += noisy_b2_im * noisy_b2_im / NOISE_COUNT;
    end
    noise_power = noise_power_re + noise_power_im;
    source_power = s21_power * BOLTZMANN * T0 * bandwidth;

    // abs(n)^2 is exponential, so its mean over N samples has a relative deviation of 1/sqrt(N)
    tolerance = 5.0 / $sqrt(NOISE_COUNT);
    check("output noise with the source's (relative)",
          (noise_power + source_power) / (source_power * noise_factor),
          1.0, tolerance * (noise_factor - 1.0) / noise_factor);
    check("noise split between re and im (relative)",
          (noise_power_re - noise_power_im) / noise_power, 0.0, tolerance);
    check("b2 of the quiet model", magnitude(b2_re, b2_im), 0.0, 1.0e-30);

    $display("PASS caelum_lna_tb");
    $finish(0);
  end

endmodule
