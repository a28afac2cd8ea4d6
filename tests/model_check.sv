`timescale 1ps/1fs

// Check of the lna2460 model on round-number stages, with each expected figure derived below, at
// full power, in low power, in standby and back at full power.
module model_check #(
  parameter string parameter_file = "tests/cases/model_hand.parameters"
);

  localparam real BANDWIDTH = 1e9;
  localparam real PERIOD = 1.0e12 / BANDWIDTH;
  localparam real DRIVE = 0.01;

  real rfin_24 = 0.0, rfin_40 = 0.0, rfin_60 = 0.0;
  real vcc_ripple_low = 0.0, vcc_ripple_24 = 0.0, vcc_ripple_60 = 0.0;
  logic en = 1'b1, lp = 1'b0;
  real rfout_24, rfout_40, rfout_60, rfout_low;

  lna2460 #(
    .parameter_file(parameter_file),
    .noise_bandwidth(BANDWIDTH),
    .seed(7)
  ) amplifier (
    .rfin_24(rfin_24),
    .rfin_40(rfin_40),
    .rfin_60(rfin_60),
    .vcc_ripple_low(vcc_ripple_low),
    .vcc_ripple_24(vcc_ripple_24),
    .vcc_ripple_60(vcc_ripple_60),
    .en(en),
    .lp(lp),
    .rfout_24(rfout_24),
    .rfout_40(rfout_40),
    .rfout_60(rfout_60),
    .rfout_low(rfout_low)
  );

  function automatic bit is_finite(real value);
    return !$isunknown($realtobits(value)) && value - value == 0.0;
  endfunction

  // set while a mode pin is unknown on purpose
  bit unknown_mode = 0;

  task automatic check_outputs;
    if (unknown_mode) return;
    if (!(is_finite(rfout_24) && is_finite(rfout_40) && is_finite(rfout_60)
          && is_finite(rfout_low)))
      $fatal(1, "model_check: an output is X, NaN or infinite at %0t", $time);
  endtask

  always @(rfout_24, rfout_40, rfout_60, rfout_low) check_outputs();

  task automatic check(string name, real measured, real expected, real tolerance);
    if (!(measured >= expected - tolerance && measured <= expected + tolerance))
      $fatal(1, "model_check: %s is %.4f, expected %.4f", name, measured, expected);
  endtask

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // mean of each output over the noise draws, sampled halfway between draws
  real mean_24, mean_40, mean_60;
  task automatic average(int samples);
    mean_24 = 0.0;
    mean_40 = 0.0;
    mean_60 = 0.0;
    repeat (samples) begin
      #(PERIOD);
      check_outputs();
      mean_24 += rfout_24 / samples;
      mean_40 += rfout_40 / samples;
      mean_60 += rfout_60 / samples;
    end
  endtask

  // noise rms of each band over 4096 draws against its expected value, within 5%
  real square_24, square_40, square_60, product_24_60;
  task automatic check_noise(string mode, real expected_24, real expected_40, real expected_60);
    square_24 = 0.0;
    square_40 = 0.0;
    square_60 = 0.0;
    product_24_60 = 0.0;
    repeat (4096) begin
      #(PERIOD);
      check_outputs();
      square_24 += rfout_24 ** 2 / 4096;
      square_40 += rfout_40 ** 2 / 4096;
      square_60 += rfout_60 ** 2 / 4096;
      product_24_60 += rfout_24 * rfout_60 / 4096;
    end
    check({"noise_24_rms", mode}, $sqrt(square_24) / expected_24, 1.0, 0.05);
    check({"noise_40_rms", mode}, $sqrt(square_40) / expected_40, 1.0, 0.05);
    check({"noise_60_rms", mode}, $sqrt(square_60) / expected_60, 1.0, 0.05);
    // bands draw independently
    check({"noise_correlation_24_60", mode}, product_24_60 / $sqrt(square_24 * square_60), 0.0,
          0.1);
  endtask

  task automatic drive(int band, real amplitude);
    case (band)
      24: rfin_24 = amplitude;
      40: rfin_40 = amplitude;
      60: rfin_60 = amplitude;
      default: $fatal(1, "model_check: no input for band %0d", band);
    endcase
  endtask

  // gain at one amplitude from the outputs at +a and -a within one noise draw, noise cancelled
  task automatic gain_at(int band, real amplitude, output real gain);
    real positive, negative;
    drive(band, amplitude);
    #1;
    positive = band == 24 ? rfout_24 : band == 40 ? rfout_40 : rfout_60;
    drive(band, -amplitude);
    #1;
    negative = band == 24 ? rfout_24 : band == 40 ? rfout_40 : rfout_60;
    drive(band, 0.0);
    #(PERIOD - 2);
    gain = (positive - negative) / (2.0 * amplitude);
  endtask

  // small-signal gain in dB at 1 uV
  real small_signal, large_signal;
  task automatic check_gain(string name, int band, real expected);
    gain_at(band, 1.0e-6, small_signal);
    check(name, db(small_signal), expected, 0.005);
  endtask

  // ripple at the output per volt at vcc in dB, in the passbands the mean over the noise
  task automatic check_supply(string mode, real expected_low, real expected_24, real expected_60);
    vcc_ripple_low = 1.0;
    #(PERIOD);
    check({"supply_low_db", mode}, db(rfout_low), expected_low, 0.05);
    vcc_ripple_low = 0.0;
    vcc_ripple_24 = 1.0;
    average(1024);
    check({"supply_24_db", mode}, db(mean_24), expected_24, 0.05);
    vcc_ripple_24 = 0.0;
    vcc_ripple_60 = 1.0;
    average(1024);
    check({"supply_60_db", mode}, db(mean_60), expected_60, 0.05);
    vcc_ripple_60 = 0.0;
  endtask

  // gain drop in dB at amplitude against 1 uV
  task automatic check_drop(string name, int band, real amplitude, real expected);
    gain_at(band, 1.0e-6, small_signal);
    gain_at(band, amplitude, large_signal);
    check(name, db(small_signal) - db(large_signal), expected, 0.005);
  endtask

  // gain drop in dB of a 1 mV tone once a blocker of amplitude is on in another band
  task automatic check_desense(string name, int band, int blocker_band, real amplitude, real expected);
    gain_at(band, 1.0e-3, small_signal);
    drive(blocker_band, amplitude);
    gain_at(band, 1.0e-3, large_signal);
    drive(blocker_band, 0.0);
    check(name, db(small_signal) - db(large_signal), expected, 0.005);
  endtask

  initial begin
    check_outputs();
    #(PERIOD / 2.0);
    check_outputs();

    // Magnitudes in these comments are rounded to four digits.
    // gain with the loop 1 - S22A S11B
    // 24 GHz: S22A S11B = 0.5012 at 60 deg times 0.5012 at 120 deg = -0.2512
    //   loop 1.2512 (1.9464 dB)
    //   12 + 8 - 1.9464 = 18.0535 dB, and 22.5126 dB with the loop's sign swapped
    // 40 GHz: S22A S11B = 0.3162 at 20 deg times 0.6310 at -20 deg = +0.1995
    //   loop 0.8005 (-1.9331 dB)
    //   -5 - 6 + 1.9331 = -9.0669 dB
    // 60 GHz: S11B is -200 dB, so no loop, 11 + 9 = 20 dB
    rfin_24 = DRIVE;
    rfin_40 = DRIVE;
    rfin_60 = DRIVE;
    average(1024);
    check("gain_24_db", db(mean_24 / DRIVE), 18.0535, 0.05);
    check("gain_40_db", db(mean_40 / DRIVE), -9.0669, 0.05);
    check("gain_60_db", db(mean_60 / DRIVE), 20.0, 0.05);
    // rejection, 18.0535 + 9.0669 from the weaker 24 GHz band
    check("rejection_db", db((mean_24 < mean_60 ? mean_24 : mean_60) / mean_40), 27.1205, 0.05);
    rfin_24 = 0.0;
    rfin_40 = 0.0;
    rfin_60 = 0.0;

    // supply, T2 + S21B (T1 + S22A T2in) / loop
    // low: loop 1 - 0.5012 * 0.5012 = 0.7488, T1 + S22A T2in = 0.03162 + 0.5012 * 0.03162 = 0.04747
    //   0.3162 * 0.04747 / 0.7488 = 0.02005, plus T2 0.01995 gives 0.04000 (-27.9588 dB)
    //   T2's sign swapped gives -80.4 dB, T2in's -31.5 dB, the loop's -29.9 dB
    vcc_ripple_low = 1.0;
    #(PERIOD);
    check("supply_low_db", db(rfout_low), -27.9588, 0.05);
    vcc_ripple_low = 0.0;
    // 24 GHz: S22A T2in = 0.5012 at 60 deg times 0.01 at -60 deg = 0.005012, plus T1 gives 0.01501
    //   2.512 at -45 deg times 0.01501 over 1.2512 = 0.03014 at -45 deg, plus T2 0.03162 at -45 deg
    //   gives 0.06176 (-24.1858 dB), and swapped signs give -56.6 dB (T2), -27.6 dB (T2in)
    //   and -21.7 dB (loop)
    vcc_ripple_24 = 1.0;
    average(1024);
    check("supply_24_db", db(mean_24), -24.1858, 0.05);
    vcc_ripple_24 = 0.0;
    // 60 GHz: S22A T2in = 0.7079 at 90 deg times 0.01 at -90 deg = 0.007079, plus T1 gives 0.01708
    //   2.818 at 180 deg times 0.01708 = 0.04814 at 180 deg, plus T2 0.03162 at 180 deg
    //   gives 0.07976 (-21.9644 dB), and swapped signs give -35.6 dB (T2), -28.0 dB (T2in)
    vcc_ripple_60 = 1.0;
    average(1024);
    check("supply_60_db", db(mean_60), -21.9644, 0.05);
    vcc_ripple_60 = 0.0;

    // noise rms, gain sqrt(F k T0 B Z0) with k T0 B Z0 = 2.0019e-10 V^2
    // 24 GHz: G1 = 15.85 / (1 - 0.2512) = 21.17, F = 1.9953 + (10 - 1) / 21.17 = 2.4205
    //   7.9924 * sqrt(2.4205 * 2.0019e-10) = 1.7594e-4 V
    // 40 GHz: G1 = 0.3162 / (1 - 0.1) = 0.3514, F = 2.5119 + (6.3096 - 1) / 0.3514 = 17.623
    //   0.3521 * sqrt(17.623 * 2.0019e-10) = 2.0913e-5 V
    // 60 GHz: G1 = 12.59 / (1 - 0.5012) = 25.24, F = 1.5849 + (31.62 - 1) / 25.24 = 2.7982
    //   10 * sqrt(2.7982 * 2.0019e-10) = 2.3668e-4 V, and 2.836e-4 V if G1 ignored S22A
    check_noise("", 1.7594e-4, 2.0913e-5, 2.3668e-4);

    // compression, each stage (1 + d^p)^(-1/(2p)), so a drop of (10/p) log10(1 + d^p)
    // d sums (a / s)^2 at the stage input, another band's twice.
    // 24 GHz alone: stage 2, p = 1 and s = 1 V, is 1 dB down at d = 10^0.1 - 1 = 0.2589, that is
    //   0.50885 V into stage 2. Stage 1's 3.9811 over the loop's 1.2512 gives 3.1818 V into stage 2
    //   per volt at rfin, so rfin is 0.15992 V (-5.9218 dBm available). Stage 1, s = 1000 V, takes
    //   1e-15 dB off there.
    check_drop("compression_24_db", 24, 0.15992, 1.0);
    // 60 GHz alone: stage 1, p = 2 and s = 0.5 V, is 1 dB down at d^2 = 10^0.2 - 1 = 0.5849, that is
    //   d = 0.76478 and rfin 0.5 sqrt(d) = 0.43726 V (2.8148 dBm). Stage 2, s = 1000 V, takes 8e-6 dB
    //   off.
    check_drop("compression_60_db", 60, 0.43726, 1.0);
    // 60 GHz at 0.25 V: stage 1 at d = 0.25 loses 5 log10(1 + 0.0625) = 0.1316 dB.
    check_drop("compression_60_quarter_db", 60, 0.25, 0.1316);
    // 24 GHz beside 0.25 V at 60 GHz: stage 1 at d = 2 * 0.25 = 0.5 takes 5 log10(1 + 0.25)
    //   = 0.4846 dB off 24 GHz, and stage 2 6.6e-6 dB. With the other band counted once it would
    //   be 0.1316 dB.
    check_desense("desense_24_by_60_db", 24, 60, 0.25, 0.4846);
    // 60 GHz beside 0.15714 V at 24 GHz: that is 0.5 V into stage 2, so d = 2 * 0.25 = 0.5 there and
    //   60 GHz loses 10 log10(1.5) = 1.7609 dB, while stage 1 takes 4e-15 dB off it.
    check_desense("desense_60_by_24_db", 60, 24, 0.15714, 1.7609);

    // low power, the file's own set
    // Stage 1's S21 is 2 dB lower (4 dB at 40 GHz), stage 2's 1 dB lower (2 dB at 40 GHz), and the
    // loop is as at full power.
    lp = 1'b1;
    // 24 GHz: 10 + 7 - 1.9464 = 15.0535 dB, 40 GHz: -9 - 8 + 1.9331 = -15.0669 dB,
    // 60 GHz: 9 + 8 = 17 dB
    check_gain("gain_24_lp_db", 24, 15.0535);
    check_gain("gain_40_lp_db", 40, -15.0669);
    check_gain("gain_60_lp_db", 60, 17.0);
    // supply, S21B 1 dB lower and the T terms as at full power
    // low: 0.2818 * 0.04747 / 0.7488 = 0.01787, plus T2 0.01995 gives 0.03782 (-28.4456 dB)
    // 24 GHz: 2.239 * 0.01501 / 1.2512 = 0.02686, plus T2 0.03162 in phase gives 0.05848
    //   (-24.6594 dB)
    // 60 GHz: 2.512 * 0.01708 = 0.04290, plus T2 0.03162 in phase gives 0.07452 (-22.5543 dB)
    check_supply("_lp", -28.4456, -24.6594, -22.5543);
    // noise, stage 1's NF 1 dB higher
    // 24 GHz: G1 = 10 / 0.7488 = 13.35, F = 2.5119 + 9 / 13.35 = 3.1858
    //   5.6582 * sqrt(3.1858 * 2.0019e-10) = 1.4289e-4 V
    // 40 GHz: G1 = 0.1259 / 0.9 = 0.1399, F = 3.1623 + 5.3096 / 0.1399 = 41.120
    //   0.1765 * sqrt(41.120 * 2.0019e-10) = 1.6011e-5 V
    // 60 GHz: G1 = 7.943 / 0.4988 = 15.92, F = 1.9953 + 30.62 / 15.92 = 3.9183
    //   7.0795 * sqrt(3.9183 * 2.0019e-10) = 1.9828e-4 V
    check_noise("_lp", 1.4289e-4, 1.6011e-5, 1.9828e-4);
    // compression, both compressing saturations halved, and stage 1's shape 1 at 24 GHz and 2 at
    // 60 GHz
    // 24 GHz: stage 2, p = 1 and s = 0.5 V, is 1 dB down at 0.5 sqrt(0.2589) = 0.25443 V into
    //   stage 2. Stage 1's 3.1623 over 1.2512 gives 2.5274 V there per volt at rfin, so rfin is
    //   0.10067 V.
    check_drop("compression_24_lp_db", 24, 0.10067, 1.0);
    // 60 GHz: stage 1, p = 2 and s = 0.25 V, is 1 dB down at 0.25 sqrt(0.76478) = 0.21863 V, where
    //   its 24 GHz shape of 1 would put it at 0.12721 V.
    check_drop("compression_60_lp_db", 60, 0.21863, 1.0);
    // 24 GHz beside 0.1 V at 60 GHz: stage 1 at d = 2 * 0.16 = 0.32 with its 24 GHz shape of 1
    //   takes 10 log10(1.32) = 1.2057 dB off 24 GHz, where the 60 GHz shape would take
    //   5 log10(1 + 0.1024) = 0.2117 dB. Stage 2, whose 60 GHz saturation is 1000 V, takes nothing.
    check_desense("desense_24_by_60_lp_db", 24, 60, 0.1, 1.2057);

    // standby with lp still high, the file's whole-chain feedthrough and ripple
    en = 1'b0;
    check_gain("gain_24_standby_db", 24, -30.0);
    check_gain("gain_40_standby_db", 40, -45.0);
    check_gain("gain_60_standby_db", 60, -25.0);
    // no limiter, so 1 V passes as 1 uV does, and a blocker takes nothing off
    check_drop("compression_24_standby_db", 24, 1.0, 0.0);
    check_desense("desense_60_by_24_standby_db", 60, 24, 1.0, 0.0);
    check_supply("_standby", -60.0, -50.0, -40.0);
    // noise of 50 ohm at T0 in each band, sqrt(2.0019e-10) = 1.4149e-5 V
    check_noise("_standby", 1.4149e-5, 1.4149e-5, 1.4149e-5);
    // lp has no say in standby
    lp = 1'b0;
    check_gain("gain_24_standby_full_power_db", 24, -30.0);

    // back on at full power, every figure as at the start
    en = 1'b1;
    check_gain("gain_24_again_db", 24, 18.0535);
    check_gain("gain_40_again_db", 40, -9.0669);
    check_gain("gain_60_again_db", 60, 20.0);
    check_supply("_again", -27.9588, -24.1858, -21.9644);
    check_noise("_again", 1.7594e-4, 2.0913e-5, 2.3668e-4);
    check_drop("compression_24_again_db", 24, 0.15992, 1.0);
    check_drop("compression_60_again_db", 60, 0.43726, 1.0);

    // An undriven or unknown mode pin makes every output NaN until it is driven again.
    unknown_mode = 1;
    en = 1'bz;
    rfin_24 = DRIVE;
    vcc_ripple_low = 1.0;
    #(PERIOD);
    if (!(rfout_24 != rfout_24 && rfout_40 != rfout_40 && rfout_60 != rfout_60
          && rfout_low != rfout_low))
      $fatal(1, "model_check: an output is a number with en undriven");
    en = 1'b1;
    lp = 1'bx;
    #(PERIOD);
    if (rfout_24 == rfout_24) $fatal(1, "model_check: rfout_24 is a number with lp unknown");
    lp = 1'b0;
    rfin_24 = 0.0;
    vcc_ripple_low = 0.0;
    #(PERIOD);
    unknown_mode = 0;
    check_outputs();
    check_gain("gain_24_known_db", 24, 18.0535);

    $display("model_check: PASS");
    $finish;
  end

endmodule
