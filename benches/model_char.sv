// Characterisation bench of the caelum-lna model on one corner's parameter file.
`timescale 1ps/1fs

module model_char #(
  parameter string  PARAM_FILE = "",
  parameter integer SEED       = 1
);

  localparam real PI        = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0        = 290.0;
  localparam real TS        = 50e-12;
  localparam real STEP_PS   = TS * 1.0e12;
  localparam integer SETTLE = 1000;
  localparam integer COUNT  = 400;          // 2 periods of 100 MHz, so every tone here is orthogonal
  localparam integer NOISE_COUNT = 131072;

  // MODELS

  logic pd = 1'b0;
  real a1_re = 0.0, a1_im = 0.0;
  real a2_re = 0.0, a2_im = 0.0;
  real b1_re, b1_im, b2_re, b2_im, i_vcc;
  real noisy_b1_re, noisy_b1_im, noisy_b2_re, noisy_b2_im, noisy_i_vcc;

  caelum_lna #(.PARAM_FILE(PARAM_FILE), .TS(TS), .SEED(SEED), .NOISE(0)) quiet (
    .pd(pd), .a1_re(a1_re), .a1_im(a1_im), .b1_re(b1_re), .b1_im(b1_im),
    .a2_re(a2_re), .a2_im(a2_im), .b2_re(b2_re), .b2_im(b2_im), .i_vcc(i_vcc)
  );

  caelum_lna #(.PARAM_FILE(PARAM_FILE), .TS(TS), .SEED(SEED), .NOISE(1)) noisy (
    .pd(pd), .a1_re(a1_re), .a1_im(a1_im), .b1_re(noisy_b1_re), .b1_im(noisy_b1_im),
    .a2_re(a2_re), .a2_im(a2_im), .b2_re(noisy_b2_re), .b2_im(noisy_b2_im), .i_vcc(noisy_i_vcc)
  );

  // HELPERS

  function automatic real db20(input real x_re, x_im);
    return 10.0 * $log10(x_re * x_re + x_im * x_im);
  endfunction

  function automatic real tone_amplitude(input real power_dbm);
    return $sqrt(1.0e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  task automatic report(input string name, input real value);
    if (value != value || value - value != 0.0)
      $fatal(1, "model_char: %s is not finite on %s", name, PARAM_FILE);
    $display("%s = %.9g", name, value);
  endtask

  // TONES AND CORRELATION

  // a1 carries up to two tones of one amplitude, and b2 is correlated at up to four offsets
  real tone_offsets [0:1];
  real offsets      [0:3];
  real phasor_re    [0:3], phasor_im [0:3];

  // The bench runs half a step off the model's grid, so b2 read after each wait answers the a1
  // written before it. The last two windows must agree, or the run has not settled.
  task automatic run_tones(input real amplitude, input integer tones, input integer analysed);
    real theta, largest, previous_re [0:3], previous_im [0:3];

    for (integer k = 0; k < SETTLE + 2 * COUNT; k++) begin
      a1_re = 0.0;
      a1_im = 0.0;
      for (integer tone = 0; tone < tones; tone++) begin
        theta = 2.0 * PI * tone_offsets[tone] * TS * k;
        a1_re += amplitude * $cos(theta);
        a1_im += amplitude * $sin(theta);
      end

      #(STEP_PS);

      if (k >= SETTLE && (k - SETTLE) % COUNT == 0)
        for (integer i = 0; i < analysed; i++) begin
          previous_re[i] = phasor_re[i];
          previous_im[i] = phasor_im[i];
          phasor_re[i] = 0.0;
          phasor_im[i] = 0.0;
        end
      if (k >= SETTLE)
        for (integer i = 0; i < analysed; i++) begin
          theta = 2.0 * PI * offsets[i] * TS * k;
          phasor_re[i] += (b2_re * $cos(theta) + b2_im * $sin(theta)) / COUNT;
          phasor_im[i] += (b2_im * $cos(theta) - b2_re * $sin(theta)) / COUNT;
        end
    end

    // settled to -80 dB of each phasor, above a floor of rounding
    largest = 0.0;
    for (integer i = 0; i < analysed; i++)
      if (phasor_re[i] ** 2 + phasor_im[i] ** 2 > largest) largest = phasor_re[i] ** 2 + phasor_im[i] ** 2;
    for (integer i = 0; i < analysed; i++)
      if ((phasor_re[i] - previous_re[i]) ** 2 + (phasor_im[i] - previous_im[i]) ** 2
          > 1.0e-8 * (phasor_re[i] ** 2 + phasor_im[i] ** 2) + 1.0e-24 * largest)
        $fatal(1, "model_char: the response at %0.0f MHz has not settled after %0d steps on %s",
               offsets[i] / 1.0e6, SETTLE, PARAM_FILE);
  endtask

  // FIGURES

  real amplitude, gain_0_re, gain_0_im;
  real fundamental_db [0:1], im3_db [0:1], im3_40_db [0:1];
  real im3_low_dbc, im3_high_dbc, iip3_low_dbm, iip3_high_dbm;
  real noise_power, residue_power, noise_factor;
  string names [0:2] = '{"m100", "0", "p100"};

  initial begin
    #(STEP_PS / 2.0);

    // S21 at -40 dBm
    amplitude = tone_amplitude(-40.0);
    for (integer i = 0; i < 3; i++) begin
      tone_offsets[0] = (i - 1) * 100.0e6;
      offsets[0] = (i - 1) * 100.0e6;
      run_tones(amplitude, 1, 1);
      report({"gain_", names[i], "_re"}, phasor_re[0] / amplitude);
      report({"gain_", names[i], "_im"}, phasor_im[0] / amplitude);
      if (i == 1) begin
        gain_0_re = phasor_re[0] / amplitude;
        gain_0_im = phasor_im[0] / amplitude;
      end
    end

    // IM3 of two tones at -40 and -30 dBm each
    tone_offsets = '{-100.0e6, 100.0e6};
    offsets = '{-100.0e6, 100.0e6, -300.0e6, 300.0e6};
    run_tones(tone_amplitude(-40.0), 2, 4);
    for (integer side = 0; side < 2; side++)
      im3_40_db[side] = db20(phasor_re[side + 2], phasor_im[side + 2]);
    run_tones(tone_amplitude(-30.0), 2, 4);
    for (integer side = 0; side < 2; side++) begin
      fundamental_db[side] = db20(phasor_re[side], phasor_im[side]);
      im3_db[side] = db20(phasor_re[side + 2], phasor_im[side + 2]);
    end

    // each IM3 product is taken against the fundamental next to it, and the worse side sets IIP3
    im3_low_dbc = im3_db[0] - fundamental_db[0];
    im3_high_dbc = im3_db[1] - fundamental_db[1];
    iip3_low_dbm = -30.0 - im3_low_dbc / 2.0;
    iip3_high_dbm = -30.0 - im3_high_dbc / 2.0;
    report("im3_low_dbc", im3_low_dbc);
    report("im3_high_dbc", im3_high_dbc);
    if (iip3_low_dbm <= iip3_high_dbm) begin
      report("iip3_dbm", iip3_low_dbm);
      report("slope_im3_model", (im3_db[0] - im3_40_db[0]) / 10.0);
    end else begin
      report("iip3_dbm", iip3_high_dbm);
      report("slope_im3_model", (im3_db[1] - im3_40_db[1]) / 10.0);
    end

    // noise of the noisy model with no input, against the quiet model's gain at 0 MHz
    run_tones(0.0, 0, 0);
    noise_power = 0.0;
    for (integer k = 0; k < NOISE_COUNT; k++) begin
      #(STEP_PS);
      noise_power += (noisy_b2_re * noisy_b2_re + noisy_b2_im * noisy_b2_im) / NOISE_COUNT;
    end
    residue_power = b2_re * b2_re + b2_im * b2_im;
    if (residue_power > 1.0e-9 * noise_power)
      $fatal(1, "model_char: the quiet model has not settled before the noise run on %s", PARAM_FILE);
    noise_factor = 1.0 + noise_power
                   / ((gain_0_re * gain_0_re + gain_0_im * gain_0_im) * BOLTZMANN * T0 / TS);
    report("nf_db", 10.0 * $log10(noise_factor));

    // power-down
    pd = 1'b1;
    tone_offsets[0] = 0.0;
    offsets[0] = 0.0;
    run_tones(tone_amplitude(-40.0), 1, 1);
    report("s21_pd_db", db20(phasor_re[0], phasor_im[0]) - db20(tone_amplitude(-40.0), 0.0));
    report("ipd_a", i_vcc);
    pd = 1'b0;
    #(STEP_PS);
    report("idd_a", i_vcc);

    $finish(0);
  end

endmodule
