`timescale 1ps/1fs

// Real-number model of lna2460 for top-level chip simulation, each band carried as one amplitude.
module lna2460 #(
  // Keep this untyped, since Icarus 13 cannot set a string parameter from a parent's parameter.
  parameter parameter_file = "",
  parameter real noise_bandwidth = 1e9,
  parameter integer seed = 1
) (
  input real rfin_24,
  input real rfin_40,
  input real rfin_60,
  input real vcc_ripple_low,
  input real vcc_ripple_24,
  input real vcc_ripple_60,
  output real rfout_24,
  output real rfout_40,
  output real rfout_60,
  output real rfout_low
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real Z0 = 50.0;
  // A strong tone in another band takes a weak tone's gain down twice as fast as its own, as in a
  // cubic, so the other bands count twice in a stage's drive.
  localparam real CROSS_WEIGHT = 2.0;

  // frequency 2 stands for below 2 GHz
  const int frequencies[4] = '{2, 24, 40, 60};
  const int supply_frequencies[3] = '{2, 24, 60};
  const int bands[3] = '{24, 40, 60};

  // complex algebra
  // Icarus has no unpacked structs, so we keep a complex number as the bits of its two reals.
  typedef bit [127:0] complex_t;

  function automatic complex_t complex(real re, real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re(complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t polar(real db, real deg);
    real amplitude = 10.0 ** (db / 20.0);
    real angle = deg * $acos(-1.0) / 180.0;
    return complex(amplitude * $cos(angle), amplitude * $sin(angle));
  endfunction

  function automatic complex_t sum(complex_t a, complex_t b);
    return complex(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t product(complex_t a, complex_t b);
    return complex(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t quotient(complex_t a, complex_t b);
    real scale = re(b) ** 2 + im(b) ** 2;
    return complex((re(a) * re(b) + im(a) * im(b)) / scale,
                   (im(a) * re(b) - re(a) * im(b)) / scale);
  endfunction

  function automatic real magnitude(complex_t z);
    return $sqrt(re(z) ** 2 + im(z) ** 2);
  endfunction

  // parameter file, both stages as two-ports in 50 ohm
  string names[$];
  real values[$];
  int lines[$];

  function automatic int index_of(string name);
    foreach (names[i])
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value(string name);
    return values[index_of(name)];
  endfunction

  // the figure at one frequency as a complex number
  function automatic complex_t term(string name, int frequency);
    return polar(value($sformatf("%s_%0d_db", name, frequency)),
                 value($sformatf("%s_%0d_deg", name, frequency)));
  endfunction

  function automatic bit is_noise_figure(string name);
    foreach (bands[i])
      if (name == $sformatf("stage1_nf_%0d_db", bands[i]) ||
          name == $sformatf("stage2_nf_%0d_db", bands[i])) return 1;
    return 0;
  endfunction

  function automatic bit is_stage1_output_match(string name);
    foreach (bands[i])
      if (name == $sformatf("stage1_s22_%0d_db", bands[i])) return 1;
    return 0;
  endfunction

  function automatic bit is_compression(string name);
    if (name == "stage1_shape" || name == "stage2_shape") return 1;
    foreach (bands[i])
      if (name == $sformatf("stage1_saturation_%0d_v", bands[i]) ||
          name == $sformatf("stage2_saturation_%0d_v", bands[i])) return 1;
    return 0;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // sign, digits with an optional point, optional exponent
  function automatic bit is_decimal(string text);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  task automatic add_name(string name);
    names.push_back(name);
    values.push_back(0.0);
    lines.push_back(0);
  endtask

  task automatic read_parameters;
    int file;
    int line_number = 0;
    int count;
    int index;
    string line, name, text, extra;
    real number;

    foreach (frequencies[i]) begin
      add_name($sformatf("stage1_s21_%0d_db", frequencies[i]));
      add_name($sformatf("stage1_s21_%0d_deg", frequencies[i]));
      add_name($sformatf("stage1_s22_%0d_db", frequencies[i]));
      add_name($sformatf("stage1_s22_%0d_deg", frequencies[i]));
      add_name($sformatf("stage2_s11_%0d_db", frequencies[i]));
      add_name($sformatf("stage2_s11_%0d_deg", frequencies[i]));
      add_name($sformatf("stage2_s21_%0d_db", frequencies[i]));
      add_name($sformatf("stage2_s21_%0d_deg", frequencies[i]));
    end
    foreach (supply_frequencies[i]) begin
      add_name($sformatf("stage1_supply_%0d_db", supply_frequencies[i]));
      add_name($sformatf("stage1_supply_%0d_deg", supply_frequencies[i]));
      add_name($sformatf("stage2_supply_in_%0d_db", supply_frequencies[i]));
      add_name($sformatf("stage2_supply_in_%0d_deg", supply_frequencies[i]));
      add_name($sformatf("stage2_supply_%0d_db", supply_frequencies[i]));
      add_name($sformatf("stage2_supply_%0d_deg", supply_frequencies[i]));
    end
    foreach (bands[i]) begin
      add_name($sformatf("stage1_nf_%0d_db", bands[i]));
      add_name($sformatf("stage2_nf_%0d_db", bands[i]));
    end
    foreach (bands[i]) begin
      add_name($sformatf("stage1_saturation_%0d_v", bands[i]));
      add_name($sformatf("stage2_saturation_%0d_v", bands[i]));
    end
    add_name("stage1_shape");
    add_name("stage2_shape");

    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "lna2460: cannot open parameter file '%s'", parameter_file);
    while ($fgets(line, file)) begin
      line_number++;
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0 || name[0] == "#") continue;
      if (count != 2)
        $fatal(1, "lna2460: %s line %0d: expected a name and one number", parameter_file,
               line_number);
      if (!is_decimal(text))
        $fatal(1, "lna2460: %s line %0d: %s is not a decimal number", parameter_file, line_number,
               text);
      void'($sscanf(text, "%f", number));
      index = index_of(name);
      if (index < 0)
        $fatal(1, "lna2460: %s line %0d: unknown name %s", parameter_file, line_number, name);
      if (lines[index] != 0)
        $fatal(1, "lna2460: %s line %0d: %s already given on line %0d", parameter_file, line_number,
               name, lines[index]);
      // NaN and infinity both fail x - x == 0
      if (number - number != 0.0)
        $fatal(1, "lna2460: %s line %0d: %s is not finite", parameter_file, line_number, name);
      if (is_noise_figure(name) && number < 0.0)
        $fatal(1, "lna2460: %s line %0d: %s is below 0 dB", parameter_file, line_number, name);
      if (is_compression(name) && number <= 0.0)
        $fatal(1, "lna2460: %s line %0d: %s is not above 0", parameter_file, line_number, name);
      if (is_stage1_output_match(name) && number >= 0.0)
        $fatal(1, "lna2460: %s line %0d: %s is 0 dB or more, so stage 1 has no available gain",
               parameter_file, line_number, name);
      values[index] = number;
      lines[index] = line_number;
    end
    $fclose(file);
    foreach (names[i])
      if (lines[i] == 0)
        $fatal(1, "lna2460: %s line %0d: end of file without %s", parameter_file, line_number,
               names[i]);
  endtask

  // 1 - S22A S11B, the loop between stage 1's output and stage 2's input
  function automatic complex_t loop(int frequency);
    complex_t reflected = product(term("stage1_s22", frequency), term("stage2_s11", frequency));
    return complex(1.0 - re(reflected), -im(reflected));
  endfunction

  function automatic real gain(int frequency);
    real db = value($sformatf("stage1_s21_%0d_db", frequency))
              + value($sformatf("stage2_s21_%0d_db", frequency))
              - 20.0 * $log10(magnitude(loop(frequency)));
    return 10.0 ** (db / 20.0);
  endfunction

  // incident wave at stage 2's input per volt at rfin, |S21A / (1 - S22A S11B)|
  function automatic real stage2_incident(int frequency);
    return magnitude(term("stage1_s21", frequency)) / magnitude(loop(frequency));
  endfunction

  function automatic real supply(int frequency);
    complex_t into_stage2 = sum(term("stage1_supply", frequency),
                                product(term("stage1_s22", frequency),
                                        term("stage2_supply_in", frequency)));
    return magnitude(sum(term("stage2_supply", frequency),
                         quotient(product(term("stage2_s21", frequency), into_stage2),
                                  loop(frequency))));
  endfunction

  function automatic real noise_rms(int band);
    real f1 = 10.0 ** (value($sformatf("stage1_nf_%0d_db", band)) / 10.0);
    real f2 = 10.0 ** (value($sformatf("stage2_nf_%0d_db", band)) / 10.0);
    real available_gain = magnitude(term("stage1_s21", band)) ** 2
                          / (1.0 - magnitude(term("stage1_s22", band)) ** 2);
    // Friis takes F2 at 50 ohm, as the file gives it, not at stage 1's output impedance.
    real f = f1 + (f2 - 1.0) / available_gain;
    return gain(band) * $sqrt(f * BOLTZMANN * T0 * noise_bandwidth * Z0);
  endfunction

  // soft limiter
  // (a / s)^2, a band's swing at a stage input against its saturating amplitude
  function automatic real swing(real amplitude, real saturation);
    return (amplitude / saturation) * (amplitude / saturation);
  endfunction

  // Rapp gain factor (1 + d^p)^(-1/(2p)) at drive d and shape p
  function automatic real limiter(real drive, real shape);
    return (1.0 + drive ** shape) ** (-0.5 / shape);
  endfunction

  // figures of each band
  real gain_24, gain_40, gain_60;
  real stage2_incident_24, stage2_incident_40, stage2_incident_60;
  real stage1_saturation_24, stage1_saturation_40, stage1_saturation_60, stage1_shape;
  real stage2_saturation_24, stage2_saturation_40, stage2_saturation_60, stage2_shape;
  real supply_low, supply_24, supply_60;
  real sigma_24, sigma_40, sigma_60;
  real noise_24, noise_40, noise_60;
  integer seed_24, seed_40, seed_60;

  // compression
  // Every factor stays 1 until the parameters are read.
  bit ready = 0;
  real stage1_swing_24, stage1_swing_40, stage1_swing_60;
  real stage2_in_24, stage2_in_40, stage2_in_60;
  real stage2_swing_24, stage2_swing_40, stage2_swing_60;
  real stage1_factor_24 = 1.0, stage1_factor_40 = 1.0, stage1_factor_60 = 1.0;
  real stage2_factor_24 = 1.0, stage2_factor_40 = 1.0, stage2_factor_60 = 1.0;

  always @(rfin_24, rfin_40, rfin_60, ready)
    if (ready) begin
      // stage 1, driven by the incident waves at rfin
      stage1_swing_24 = swing(rfin_24, stage1_saturation_24);
      stage1_swing_40 = swing(rfin_40, stage1_saturation_40);
      stage1_swing_60 = swing(rfin_60, stage1_saturation_60);
      stage1_factor_24 = limiter(stage1_swing_24 + CROSS_WEIGHT * (stage1_swing_40 + stage1_swing_60),
                                 stage1_shape);
      stage1_factor_40 = limiter(stage1_swing_40 + CROSS_WEIGHT * (stage1_swing_24 + stage1_swing_60),
                                 stage1_shape);
      stage1_factor_60 = limiter(stage1_swing_60 + CROSS_WEIGHT * (stage1_swing_24 + stage1_swing_40),
                                 stage1_shape);

      // stage 2, driven by stage 1's output through the loop
      stage2_in_24 = stage1_factor_24 * stage2_incident_24 * rfin_24;
      stage2_in_40 = stage1_factor_40 * stage2_incident_40 * rfin_40;
      stage2_in_60 = stage1_factor_60 * stage2_incident_60 * rfin_60;
      stage2_swing_24 = swing(stage2_in_24, stage2_saturation_24);
      stage2_swing_40 = swing(stage2_in_40, stage2_saturation_40);
      stage2_swing_60 = swing(stage2_in_60, stage2_saturation_60);
      stage2_factor_24 = limiter(stage2_swing_24 + CROSS_WEIGHT * (stage2_swing_40 + stage2_swing_60),
                                 stage2_shape);
      stage2_factor_40 = limiter(stage2_swing_40 + CROSS_WEIGHT * (stage2_swing_24 + stage2_swing_60),
                                 stage2_shape);
      stage2_factor_60 = limiter(stage2_swing_60 + CROSS_WEIGHT * (stage2_swing_24 + stage2_swing_40),
                                 stage2_shape);
    end

  // outputs
  // The ripple adds to the signal in phase, which is the worst case.
  assign rfout_24 = gain_24 * stage1_factor_24 * stage2_factor_24 * rfin_24
                    + supply_24 * vcc_ripple_24 + noise_24;
  assign rfout_40 = gain_40 * stage1_factor_40 * stage2_factor_40 * rfin_40 + noise_40;
  assign rfout_60 = gain_60 * stage1_factor_60 * stage2_factor_60 * rfin_60
                    + supply_60 * vcc_ripple_60 + noise_60;
  assign rfout_low = supply_low * vcc_ripple_low;

  initial begin
    read_parameters();
    gain_24 = gain(24);
    gain_40 = gain(40);
    gain_60 = gain(60);
    supply_low = supply(2);
    supply_24 = supply(24);
    supply_60 = supply(60);
    sigma_24 = noise_rms(24);
    sigma_40 = noise_rms(40);
    sigma_60 = noise_rms(60);
    stage2_incident_24 = stage2_incident(24);
    stage2_incident_40 = stage2_incident(40);
    stage2_incident_60 = stage2_incident(60);
    stage1_saturation_24 = value("stage1_saturation_24_v");
    stage1_saturation_40 = value("stage1_saturation_40_v");
    stage1_saturation_60 = value("stage1_saturation_60_v");
    stage1_shape = value("stage1_shape");
    stage2_saturation_24 = value("stage2_saturation_24_v");
    stage2_saturation_40 = value("stage2_saturation_40_v");
    stage2_saturation_60 = value("stage2_saturation_60_v");
    stage2_shape = value("stage2_shape");
    ready = 1;
    // Offset the band seeds widely, since nearby seeds give nearly equal first draws.
    seed_24 = seed;
    seed_40 = seed + 32'h2545f491;
    seed_60 = seed + 32'h4f6cdd1d;
    // Each draw is the in-phase part of the band's noise, whose rms is the noise rms over the
    // bandwidth.
    forever begin
      noise_24 = sigma_24 * $dist_normal(seed_24, 0, 1000000) / 1.0e6;
      noise_40 = sigma_40 * $dist_normal(seed_40, 0, 1000000) / 1.0e6;
      noise_60 = sigma_60 * $dist_normal(seed_60, 0, 1000000) / 1.0e6;
      #(1.0e12 / noise_bandwidth);
    end
  end

endmodule
