// Complex-envelope model of the caelum-lna amplifier around 5.8 GHz.
`timescale 1ps/1fs

// PARAM_FILE is left untyped, because Icarus cannot bind a parent's parameter to a string-typed one.
module caelum_lna #(
  parameter         PARAM_FILE = "",      // path of the parameter file
  parameter real    TS         = 50e-12,  // envelope sample step (s)
  parameter integer SEED       = 1,
  parameter integer NOISE      = 1        // 0 leaves the added noise out
) (
  input  logic pd,                        // power-down, active high
  input  real  a1_re, a1_im,              // waves in sqrt(W)
  output real  b1_re, b1_im,
  input  real  a2_re, a2_im,
  output real  b2_re, b2_im,
  output real  i_vcc                      // supply current (A)
);

  localparam real PI        = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0        = 290.0;
  localparam integer KEYS   = 25;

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

  // PARAMETER FILE

  string  key_names [0:KEYS-1] = '{
    "f0_hz",
    "s21_re", "s21_im", "fz_re", "fz_im", "fp_re", "fp_im",
    "s11_re", "s11_im", "s12_re", "s12_im", "s22_re", "s22_im",
    "pd_s21_re", "pd_s21_im", "pd_s11_re", "pd_s11_im",
    "pd_s12_re", "pd_s12_im", "pd_s22_re", "pd_s22_im",
    "nf_db", "iip3_dbm", "idd_a", "ipd_a"
  };
  real    key_values [0:KEYS-1];
  integer key_lines  [0:KEYS-1];          // line that set the key, 0 while unset

  function automatic bit is_blank(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == 8'd13;  // 13 is CR
  endfunction

  function automatic string trim(input string text);
    integer first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_blank(text[first])) first++;
    while (last >= first && is_blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic integer key_index(input string key);
    for (integer index = 0; index < KEYS; index++)
      if (key_names[index] == key) return index;
    return -1;
  endfunction

  function automatic real value_of(input string key);
    return key_values[key_index(key)];
  endfunction

  function automatic integer line_of(input string key);
    return key_lines[key_index(key)];
  endfunction

  task automatic read_line(input string line, input integer line_number);
    integer equals, index, count;
    string  key, text, junk;
    real    value;

    equals = 0;
    while (equals < line.len() && line[equals] != "=") equals++;
    if (equals == 0 || equals == line.len())
      $fatal(1, "caelum_lna: %s line %0d: expected 'key = number', found '%s'",
             PARAM_FILE, line_number, line);
    key = trim(line.substr(0, equals - 1));
    text = trim(line.substr(equals + 1, line.len() - 1));

    index = key_index(key);
    if (index < 0)
      $fatal(1, "caelum_lna: %s line %0d: unknown key '%s'", PARAM_FILE, line_number, key);
    if (key_lines[index] != 0)
      $fatal(1, "caelum_lna: %s line %0d: key %s repeated, first set on line %0d",
             PARAM_FILE, line_number, key, key_lines[index]);

    // $sscanf counts 2 when junk follows the number and 0 or -1 when there is no number
    count = $sscanf(text, "%f%s", value, junk);
    if (count != 1)
      $fatal(1, "caelum_lna: %s line %0d: value of %s is not a single number: '%s'",
             PARAM_FILE, line_number, key, text);
    if (value != value || value - value != 0.0)
      $fatal(1, "caelum_lna: %s line %0d: value of %s is not finite", PARAM_FILE, line_number, key);

    key_values[index] = value;
    key_lines[index] = line_number;
  endtask

  task automatic read_parameters;
    integer file, line_number, index;
    string  line;

    file = $fopen(PARAM_FILE, "r");
    if (file == 0) $fatal(1, "caelum_lna: cannot open parameter file '%s'", PARAM_FILE);

    for (index = 0; index < KEYS; index++) key_lines[index] = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      line = trim(line);
      if (line.len() != 0 && line[0] != "#") read_line(line, line_number);
    end
    $fclose(file);

    for (index = 0; index < KEYS; index++)
      if (key_lines[index] == 0)
        $fatal(1, "caelum_lna: %s: key %s is missing", PARAM_FILE, key_names[index]);
  endtask

  task automatic check_ranges;
    if (value_of("f0_hz") <= 0.0)
      $fatal(1, "caelum_lna: %s line %0d: f0_hz must be above 0", PARAM_FILE, line_of("f0_hz"));
    if (value_of("fp_re") <= 0.0)
      $fatal(1, "caelum_lna: %s line %0d: fp_re must be above 0 for a stable pole",
             PARAM_FILE, line_of("fp_re"));
    if (value_of("fz_re") == 0.0 && value_of("fz_im") == 0.0)
      $fatal(1, "caelum_lna: %s lines %0d and %0d: fz is zero",
             PARAM_FILE, line_of("fz_re"), line_of("fz_im"));
    if (value_of("s21_re") == 0.0 && value_of("s21_im") == 0.0)
      $fatal(1, "caelum_lna: %s lines %0d and %0d: s21 is zero",
             PARAM_FILE, line_of("s21_re"), line_of("s21_im"));
    if (value_of("nf_db") < 0.0)
      $fatal(1, "caelum_lna: %s line %0d: nf_db must not be negative", PARAM_FILE, line_of("nf_db"));
    if (value_of("idd_a") <= 0.0)
      $fatal(1, "caelum_lna: %s line %0d: idd_a must be above 0", PARAM_FILE, line_of("idd_a"));
    if (value_of("ipd_a") < 0.0)
      $fatal(1, "caelum_lna: %s line %0d: ipd_a must not be negative", PARAM_FILE, line_of("ipd_a"));
    if (TS <= 0.0)
      $fatal(1, "caelum_lna: TS must be above 0");
  endtask

  // MODEL PARAMETERS

  real s21_re, s21_im;
  real s11_re, s11_im, s12_re, s12_im, s22_re, s22_im;
  real pd_s21_re, pd_s21_im, pd_s11_re, pd_s11_im;
  real pd_s12_re, pd_s12_im, pd_s22_re, pd_s22_im;
  real idd_a, ipd_a;
  real s21_power;                         // abs(s21)^2
  real iip3_w;                            // P
  real noise_sigma;                       // rms of each part of n
  real not_a_number;

  // pole a = exp(-TS/tau_p), ramp c = 1 - tau_p (1 - a) / TS, hold = 1 - a - c
  real a_re, a_im, c_re, c_im, hold_re, hold_im;

  // direct = s21 fp/fz, through_pole = s21 (1 - fp/fz)
  real direct_re, direct_im, through_pole_re, through_pole_im;

  initial begin
    real fz_re, fz_im, fp_re, fp_im, s_re, s_im, ratio_re, ratio_im, noise_factor;

    read_parameters();
    check_ranges();

    s21_re = value_of("s21_re");          s21_im = value_of("s21_im");
    fz_re = value_of("fz_re");            fz_im = value_of("fz_im");
    fp_re = value_of("fp_re");            fp_im = value_of("fp_im");
    s11_re = value_of("s11_re");          s11_im = value_of("s11_im");
    s12_re = value_of("s12_re");          s12_im = value_of("s12_im");
    s22_re = value_of("s22_re");          s22_im = value_of("s22_im");
    pd_s21_re = value_of("pd_s21_re");    pd_s21_im = value_of("pd_s21_im");
    pd_s11_re = value_of("pd_s11_re");    pd_s11_im = value_of("pd_s11_im");
    pd_s12_re = value_of("pd_s12_re");    pd_s12_im = value_of("pd_s12_im");
    pd_s22_re = value_of("pd_s22_re");    pd_s22_im = value_of("pd_s22_im");
    idd_a = value_of("idd_a");
    ipd_a = value_of("ipd_a");

    s21_power = s21_re * s21_re + s21_im * s21_im;
    iip3_w = 1.0e-3 * 10.0 ** (value_of("iip3_dbm") / 10.0);
    noise_factor = 10.0 ** (value_of("nf_db") / 10.0);
    noise_sigma = $sqrt(BOLTZMANN * T0 * (noise_factor - 1.0) / TS / 2.0);
    not_a_number = $bitstoreal(64'h7FF8_0000_0000_0000);

    // s = TS / tau_p = 2 pi fp TS
    s_re = 2.0 * PI * fp_re * TS;
    s_im = 2.0 * PI * fp_im * TS;
    a_re = $exp(-s_re) * $cos(s_im);
    a_im = -$exp(-s_re) * $sin(s_im);
    c_re = 1.0 - div_re(1.0 - a_re, -a_im, s_re, s_im);
    c_im = -div_im(1.0 - a_re, -a_im, s_re, s_im);
    hold_re = 1.0 - a_re - c_re;
    hold_im = -a_im - c_im;

    ratio_re = div_re(fp_re, fp_im, fz_re, fz_im);
    ratio_im = div_im(fp_re, fp_im, fz_re, fz_im);
    direct_re = mul_re(s21_re, s21_im, ratio_re, ratio_im);
    direct_im = mul_im(s21_re, s21_im, ratio_re, ratio_im);
    through_pole_re = s21_re - direct_re;
    through_pole_im = s21_im - direct_im;

    drive_ports();
  end

  // ENVELOPE STEP

  real x_re = 0.0, x_im = 0.0;            // a1 at this step
  real x_last_re = 0.0, x_last_im = 0.0;  // a1 at the step before
  real load_re = 0.0, load_im = 0.0;      // a2 at this step
  real w_re = 0.0, w_im = 0.0;            // one-pole state
  real z_re = 0.0, z_im = 0.0;            // S21(df) x after the cubic term
  real noise_re = 0.0, noise_im = 0.0;    // s21 n
  integer seed = SEED;

  // Complex products are written out here, because a function call costs Icarus more than the
  // arithmetic and the noise run takes 2^17 steps.
  task automatic step;
    real w_next_re, y_re, y_im, r2, shape, radius, angle, n_re, n_im;

    x_last_re = x_re;
    x_last_im = x_im;
    x_re = a1_re;
    x_im = a1_im;
    load_re = a2_re;
    load_im = a2_im;

    // w = a w + (1 - a) x_last + c (x - x_last)
    // a1 is taken as linear between samples and the state integrated exactly over the step,
    // which removes the half-sample lag (0.9 deg at 100 MHz) that a held a1 would add.
    w_next_re = a_re * w_re - a_im * w_im + hold_re * x_last_re - hold_im * x_last_im
              + c_re * x_re - c_im * x_im;
    w_im = a_re * w_im + a_im * w_re + hold_re * x_last_im + hold_im * x_last_re
         + c_re * x_im + c_im * x_re;
    w_re = w_next_re;

    // y = s21 (fp/fz x + (1 - fp/fz) w)
    y_re = direct_re * x_re - direct_im * x_im + through_pole_re * w_re - through_pole_im * w_im;
    y_im = direct_re * x_im + direct_im * x_re + through_pole_re * w_im + through_pole_im * w_re;

    // cubic term, saturating above r2 = P/3
    r2 = (y_re * y_re + y_im * y_im) / s21_power;
    if (r2 <= iip3_w / 3.0)
      shape = 1.0 - r2 / iip3_w;
    else
      shape = 2.0 / 3.0 * $sqrt(iip3_w / 3.0 / r2);
    z_re = shape * y_re;
    z_im = shape * y_im;

    // added noise s21 n, Box-Muller
    if (NOISE != 0) begin
      radius = noise_sigma * $sqrt(-2.0 * $ln((real'($unsigned($random(seed))) + 0.5) / 4294967296.0));
      angle = 2.0 * PI * (real'($unsigned($random(seed))) + 0.5) / 4294967296.0;
      n_re = radius * $cos(angle);
      n_im = radius * $sin(angle);
      noise_re = s21_re * n_re - s21_im * n_im;
      noise_im = s21_re * n_im + s21_im * n_re;
    end

    drive_ports();
  endtask

  // Ports are sampled at every multiple of TS. Drive them between those instants to avoid a race.
  always #(TS * 1.0e12) step();

  // PORTS

  // The step's values hold while pd switches the mode at once. The wake time is a figure of the
  // transistor benches and is not modelled. With pd high the path is linear and quiet, with no
  // cubic term and no noise. An unknown pd drives NaN on every output.
  task automatic drive_ports;
    if (pd === 1'b0) begin
      b2_re = z_re + noise_re + s22_re * load_re - s22_im * load_im;
      b2_im = z_im + noise_im + s22_re * load_im + s22_im * load_re;
      b1_re = s11_re * x_re - s11_im * x_im + s12_re * load_re - s12_im * load_im;
      b1_im = s11_re * x_im + s11_im * x_re + s12_re * load_im + s12_im * load_re;
      i_vcc = idd_a;
    end else if (pd === 1'b1) begin
      b2_re = pd_s21_re * x_re - pd_s21_im * x_im + pd_s22_re * load_re - pd_s22_im * load_im;
      b2_im = pd_s21_re * x_im + pd_s21_im * x_re + pd_s22_re * load_im + pd_s22_im * load_re;
      b1_re = pd_s11_re * x_re - pd_s11_im * x_im + pd_s12_re * load_re - pd_s12_im * load_im;
      b1_im = pd_s11_re * x_im + pd_s11_im * x_re + pd_s12_re * load_im + pd_s12_im * load_re;
      i_vcc = ipd_a;
    end else begin
      b2_re = not_a_number;
      b2_im = not_a_number;
      b1_re = not_a_number;
      b1_im = not_a_number;
      i_vcc = not_a_number;
    end
  endtask

  // Runs once at time 0 whatever the order of processes, then at every pd change.
  always begin
    drive_ports();
    @(pd);
  end

endmodule
