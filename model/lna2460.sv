`timescale 1ps/1fs

// Real-number model of lna2460 for top-level chip simulation, each band carried as one amplitude.
// With en high the two stages are cascaded from their block figures, each with a soft limiter, and lp
// picks the full-power or the low-power set of figures. With en low the chain is passive, so each
// band's output is its input times the chain's standby feedthrough, plus the standby supply ripple
// and the thermal noise of 50 ohm.
module lna2460 #(
  // Keep this untyped, since Icarus 13 cannot set a string parameter from a parent's parameter.
  parameter parameter_file = "",
  parameter real noise_bandwidth = 1e9,
  parameter integer seed = 1,
  // With compression at 0 the model is linear and its file needs no shape or saturation, which
  // suits small-signal checks of a chip and the model bench's gain run.
  parameter bit compression = 1
) (
  input real rfin_24,
  input real rfin_40,
  input real rfin_60,
  input real vcc_ripple_low,
  input real vcc_ripple_24,
  input real vcc_ripple_60,
  input logic en,
  input logic lp,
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
  // Each stage has a shape in each passband. The 40 GHz band takes the 24 GHz shape, as its
  // saturation comes from a 24 GHz tone's fall beside it.
  const int shape_bands[2] = '{24, 60};

  // prefixes of the low-power and standby names in the parameter file
  localparam string LOW_POWER = "low_power_";
  localparam string STANDBY = "standby_";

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

  // the figure at one frequency as a complex number, in the set of this prefix
  function automatic complex_t term(string prefix, string name, int frequency);
    return polar(value($sformatf("%s%s_%0d_db", prefix, name, frequency)),
                 value($sformatf("%s%s_%0d_deg", prefix, name, frequency)));
  endfunction

  // a name without its low-power prefix, so that both sets meet the same checks
  function automatic string own_name(string name);
    if (name.len() > LOW_POWER.len() && name.substr(0, LOW_POWER.len() - 1) == LOW_POWER)
      return name.substr(LOW_POWER.len(), name.len() - 1);
    return name;
  endfunction

  function automatic bit is_standby_gain(string name);
    foreach (bands[i])
      if (name == $sformatf("%ss21_%0d_db", STANDBY, bands[i])) return 1;
    return 0;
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
    foreach (shape_bands[i])
      if (name == $sformatf("stage1_shape_%0d", shape_bands[i]) ||
          name == $sformatf("stage2_shape_%0d", shape_bands[i])) return 1;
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

  // the stage figures of one power setting
  task automatic add_stage_names(string prefix);
    foreach (frequencies[i]) begin
      add_name($sformatf("%sstage1_s21_%0d_db", prefix, frequencies[i]));
      add_name($sformatf("%sstage1_s21_%0d_deg", prefix, frequencies[i]));
      add_name($sformatf("%sstage1_s22_%0d_db", prefix, frequencies[i]));
      add_name($sformatf("%sstage1_s22_%0d_deg", prefix, frequencies[i]));
      add_name($sformatf("%sstage2_s11_%0d_db", prefix, frequencies[i]));
      add_name($sformatf("%sstage2_s11_%0d_deg", prefix, frequencies[i]));
      add_name($sformatf("%sstage2_s21_%0d_db", prefix, frequencies[i]));
      add_name($sformatf("%sstage2_s21_%0d_deg", prefix, frequencies[i]));
    end
    foreach (supply_frequencies[i]) begin
      add_name($sformatf("%sstage1_supply_%0d_db", prefix, supply_frequencies[i]));
      add_name($sformatf("%sstage1_supply_%0d_deg", prefix, supply_frequencies[i]));
      add_name($sformatf("%sstage2_supply_in_%0d_db", prefix, supply_frequencies[i]));
      add_name($sformatf("%sstage2_supply_in_%0d_deg", prefix, supply_frequencies[i]));
      add_name($sformatf("%sstage2_supply_%0d_db", prefix, supply_frequencies[i]));
      add_name($sformatf("%sstage2_supply_%0d_deg", prefix, supply_frequencies[i]));
    end
    foreach (bands[i]) begin
      add_name($sformatf("%sstage1_nf_%0d_db", prefix, bands[i]));
      add_name($sformatf("%sstage2_nf_%0d_db", prefix, bands[i]));
    end
    if (compression) begin
      foreach (bands[i]) begin
        add_name($sformatf("%sstage1_saturation_%0d_v", prefix, bands[i]));
        add_name($sformatf("%sstage2_saturation_%0d_v", prefix, bands[i]));
      end
      foreach (shape_bands[i]) begin
        add_name($sformatf("%sstage1_shape_%0d", prefix, shape_bands[i]));
        add_name($sformatf("%sstage2_shape_%0d", prefix, shape_bands[i]));
      end
    end
  endtask

  task automatic read_parameters;
    int file;
    int line_number = 0;
    int count;
    int index;
    string line, name, text, extra;
    real number;

    add_stage_names("");
    add_stage_names(LOW_POWER);
    // standby, whole-chain magnitudes
    foreach (bands[i])
      add_name($sformatf("%ss21_%0d_db", STANDBY, bands[i]));
    foreach (supply_frequencies[i])
      add_name($sformatf("%ssupply_%0d_db", STANDBY, supply_frequencies[i]));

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
      if (is_noise_figure(own_name(name)) && number < 0.0)
        $fatal(1, "lna2460: %s line %0d: %s is below 0 dB", parameter_file, line_number, name);
      if (is_compression(own_name(name)) && number <= 0.0)
        $fatal(1, "lna2460: %s line %0d: %s is not above 0", parameter_file, line_number, name);
      if (is_stage1_output_match(own_name(name)) && number >= 0.0)
        $fatal(1, "lna2460: %s line %0d: %s is 0 dB or more, so stage 1 has no available gain",
               parameter_file, line_number, name);
      if (is_standby_gain(name) && number > 0.0)
        $fatal(1, "lna2460: %s line %0d: %s is above 0 dB, which a passive chain cannot give",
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
  function automatic complex_t loop(string prefix, int frequency);
    complex_t reflected = product(term(prefix, "stage1_s22", frequency),
                                  term(prefix, "stage2_s11", frequency));
    return complex(1.0 - re(reflected), -im(reflected));
  endfunction

  function automatic real gain(string prefix, int frequency);
    real db = value($sformatf("%sstage1_s21_%0d_db", prefix, frequency))
              + value($sformatf("%sstage2_s21_%0d_db", prefix, frequency))
              - 20.0 * $log10(magnitude(loop(prefix, frequency)));
    return 10.0 ** (db / 20.0);
  endfunction

  // incident wave at stage 2's input per volt at rfin, |S21A / (1 - S22A S11B)|
  function automatic real stage2_incident(string prefix, int frequency);
    return magnitude(term(prefix, "stage1_s21", frequency)) / magnitude(loop(prefix, frequency));
  endfunction

  function automatic real supply(string prefix, int frequency);
    complex_t into_stage2 = sum(term(prefix, "stage1_supply", frequency),
                                product(term(prefix, "stage1_s22", frequency),
                                        term(prefix, "stage2_supply_in", frequency)));
    return magnitude(sum(term(prefix, "stage2_supply", frequency),
                         quotient(product(term(prefix, "stage2_s21", frequency), into_stage2),
                                  loop(prefix, frequency))));
  endfunction

  function automatic real noise_rms(string prefix, int band);
    real f1 = 10.0 ** (value($sformatf("%sstage1_nf_%0d_db", prefix, band)) / 10.0);
    real f2 = 10.0 ** (value($sformatf("%sstage2_nf_%0d_db", prefix, band)) / 10.0);
    real available_gain = magnitude(term(prefix, "stage1_s21", band)) ** 2
                          / (1.0 - magnitude(term(prefix, "stage1_s22", band)) ** 2);
    // Friis takes F2 at 50 ohm, as the file gives it, not at stage 1's output impedance.
    real f = f1 + (f2 - 1.0) / available_gain;
    return gain(prefix, band) * $sqrt(f * BOLTZMANN * T0 * noise_bandwidth * Z0);
  endfunction

  function automatic real standby(string name, int frequency);
    return 10.0 ** (value($sformatf("%s%s_%0d_db", STANDBY, name, frequency)) / 20.0);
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

  // figures of each band in the present mode
  real gain_24, gain_40, gain_60;
  real stage2_incident_24, stage2_incident_40, stage2_incident_60;
  real stage1_saturation_24, stage1_saturation_40, stage1_saturation_60, stage1_shape_24, stage1_shape_60;
  real stage2_saturation_24, stage2_saturation_40, stage2_saturation_60, stage2_shape_24, stage2_shape_60;
  real supply_low, supply_24, supply_60;
  real sigma_24, sigma_40, sigma_60;
  // unit normal draws, which sigma scales at once when the mode changes
  real draw_24 = 0.0, draw_40 = 0.0, draw_60 = 0.0;
  integer seed_24, seed_40, seed_60;

  // mode
  bit ready = 0;
  bit limiting = 0;
  int selection = 0;

  task automatic select_stages(string prefix);
    gain_24 = gain(prefix, 24);
    gain_40 = gain(prefix, 40);
    gain_60 = gain(prefix, 60);
    supply_low = supply(prefix, 2);
    supply_24 = supply(prefix, 24);
    supply_60 = supply(prefix, 60);
    sigma_24 = noise_rms(prefix, 24);
    sigma_40 = noise_rms(prefix, 40);
    sigma_60 = noise_rms(prefix, 60);
    stage2_incident_24 = stage2_incident(prefix, 24);
    stage2_incident_40 = stage2_incident(prefix, 40);
    stage2_incident_60 = stage2_incident(prefix, 60);
    limiting = compression;
    if (!compression) return;
    stage1_saturation_24 = value({prefix, "stage1_saturation_24_v"});
    stage1_saturation_40 = value({prefix, "stage1_saturation_40_v"});
    stage1_saturation_60 = value({prefix, "stage1_saturation_60_v"});
    stage1_shape_24 = value({prefix, "stage1_shape_24"});
    stage1_shape_60 = value({prefix, "stage1_shape_60"});
    stage2_saturation_24 = value({prefix, "stage2_saturation_24_v"});
    stage2_saturation_40 = value({prefix, "stage2_saturation_40_v"});
    stage2_saturation_60 = value({prefix, "stage2_saturation_60_v"});
    stage2_shape_24 = value({prefix, "stage2_shape_24"});
    stage2_shape_60 = value({prefix, "stage2_shape_60"});
  endtask

  // In standby the stages carry leakage only, so the chain is a passive network: no limiter, and
  // at rfout the noise of a 50 ohm resistor at T0 whatever the feedthrough.
  task automatic select_standby;
    gain_24 = standby("s21", 24);
    gain_40 = standby("s21", 40);
    gain_60 = standby("s21", 60);
    supply_low = standby("supply", 2);
    supply_24 = standby("supply", 24);
    supply_60 = standby("supply", 60);
    sigma_24 = $sqrt(BOLTZMANN * T0 * noise_bandwidth * Z0);
    sigma_40 = sigma_24;
    sigma_60 = sigma_24;
    limiting = 0;
  endtask

  // An en or lp that is X or Z makes every output NaN, so an undriven mode pin shows at once
  // instead of passing for one of the modes.
  task automatic select_unknown;
    real nan = $bitstoreal(64'h7ff8000000000000);
    gain_24 = nan;
    gain_40 = nan;
    gain_60 = nan;
    supply_low = nan;
    supply_24 = nan;
    supply_60 = nan;
    sigma_24 = nan;
    sigma_40 = nan;
    sigma_60 = nan;
    limiting = 0;
  endtask

  // en low is standby whatever lp is
  // We test each pin alone, since Icarus 13 gives 1 for $isunknown of a concatenation of known bits.
  task automatic select_mode;
    if ($isunknown(en) || $isunknown(lp)) select_unknown();
    else if (!en) select_standby();
    else if (lp) select_stages(LOW_POWER);
    else select_stages("");
    selection++;
  endtask

  always @(en, lp)
    if (ready) select_mode();

  // compression
  // Every factor is 1 until the parameters are read, and in standby.
  real stage1_swing_24, stage1_swing_40, stage1_swing_60;
  real stage2_in_24, stage2_in_40, stage2_in_60;
  real stage2_swing_24, stage2_swing_40, stage2_swing_60;
  real stage1_factor_24 = 1.0, stage1_factor_40 = 1.0, stage1_factor_60 = 1.0;
  real stage2_factor_24 = 1.0, stage2_factor_40 = 1.0, stage2_factor_60 = 1.0;

  always @(rfin_24, rfin_40, rfin_60, selection)
    if (!limiting) begin
      stage1_factor_24 = 1.0;
      stage1_factor_40 = 1.0;
      stage1_factor_60 = 1.0;
      stage2_factor_24 = 1.0;
      stage2_factor_40 = 1.0;
      stage2_factor_60 = 1.0;
    end else begin
      // stage 1, driven by the incident waves at rfin
      stage1_swing_24 = swing(rfin_24, stage1_saturation_24);
      stage1_swing_40 = swing(rfin_40, stage1_saturation_40);
      stage1_swing_60 = swing(rfin_60, stage1_saturation_60);
      stage1_factor_24 = limiter(stage1_swing_24 + CROSS_WEIGHT * (stage1_swing_40 + stage1_swing_60),
                                 stage1_shape_24);
      stage1_factor_40 = limiter(stage1_swing_40 + CROSS_WEIGHT * (stage1_swing_24 + stage1_swing_60),
                                 stage1_shape_24);
      stage1_factor_60 = limiter(stage1_swing_60 + CROSS_WEIGHT * (stage1_swing_24 + stage1_swing_40),
                                 stage1_shape_60);

      // stage 2, driven by stage 1's output through the loop
      stage2_in_24 = stage1_factor_24 * stage2_incident_24 * rfin_24;
      stage2_in_40 = stage1_factor_40 * stage2_incident_40 * rfin_40;
      stage2_in_60 = stage1_factor_60 * stage2_incident_60 * rfin_60;
      stage2_swing_24 = swing(stage2_in_24, stage2_saturation_24);
      stage2_swing_40 = swing(stage2_in_40, stage2_saturation_40);
      stage2_swing_60 = swing(stage2_in_60, stage2_saturation_60);
      stage2_factor_24 = limiter(stage2_swing_24 + CROSS_WEIGHT * (stage2_swing_40 + stage2_swing_60),
                                 stage2_shape_24);
      stage2_factor_40 = limiter(stage2_swing_40 + CROSS_WEIGHT * (stage2_swing_24 + stage2_swing_60),
                                 stage2_shape_24);
      stage2_factor_60 = limiter(stage2_swing_60 + CROSS_WEIGHT * (stage2_swing_24 + stage2_swing_40),
                                 stage2_shape_60);
    end

  // outputs
  // The ripple adds to the signal in phase, which is the worst case.
  assign rfout_24 = gain_24 * stage1_factor_24 * stage2_factor_24 * rfin_24
                    + supply_24 * vcc_ripple_24 + sigma_24 * draw_24;
  assign rfout_40 = gain_40 * stage1_factor_40 * stage2_factor_40 * rfin_40 + sigma_40 * draw_40;
  assign rfout_60 = gain_60 * stage1_factor_60 * stage2_factor_60 * rfin_60
                    + supply_60 * vcc_ripple_60 + sigma_60 * draw_60;
  assign rfout_low = supply_low * vcc_ripple_low;

  initial begin
    read_parameters();
    ready = 1;
    select_mode();
    // Offset the band seeds widely, since nearby seeds give nearly equal first draws.
    seed_24 = seed;
    seed_40 = seed + 32'h2545f491;
    seed_60 = seed + 32'h4f6cdd1d;
    // Each draw is the in-phase part of the band's noise, whose rms is the noise rms over the
    // bandwidth.
    forever begin
      draw_24 = $dist_normal(seed_24, 0, 1000000) / 1.0e6;
      draw_40 = $dist_normal(seed_40, 0, 1000000) / 1.0e6;
      draw_60 = $dist_normal(seed_60, 0, 1000000) / 1.0e6;
      #(1.0e12 / noise_bandwidth);
    end
  end

endmodule
