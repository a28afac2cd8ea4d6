`timescale 1ps/1fs

// Figures of the lna2460 model, measured at its ports one input at a time, at full power, in low
// power and in standby, and without the compression points where the model is linear.
module model_measure #(
  parameter string parameter_file = "",
  parameter integer seed = 1,
  parameter bit compression = 1
);

  localparam real BANDWIDTH = 1e9;
  localparam real PERIOD = 1.0e12 / BANDWIDTH;
  localparam int SAMPLES = 4096;
  // -90 dBm, far below compression
  localparam real DRIVE = 1.0e-5;
  localparam real COMPRESSION_DB = 1.0;
  localparam real THERMAL = 1.380649e-23 * 290.0 * BANDWIDTH * 50.0;

  real rfin_24 = 0.0, rfin_40 = 0.0, rfin_60 = 0.0;
  real vcc_ripple_low = 0.0, vcc_ripple_24 = 0.0, vcc_ripple_60 = 0.0;
  logic en = 1'b1, lp = 1'b0;
  real rfout_24, rfout_40, rfout_60, rfout_low;

  lna2460 #(
    .parameter_file(parameter_file),
    .noise_bandwidth(BANDWIDTH),
    .seed(seed),
    .compression(compression)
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

  always @(rfout_24, rfout_40, rfout_60, rfout_low)
    if (rfout_24 != rfout_24 || rfout_40 != rfout_40 || rfout_60 != rfout_60
        || rfout_low != rfout_low)
      $fatal(1, "model_measure: an output is NaN at %0t", $time);

  task automatic drive(int band, real amplitude);
    case (band)
      24: rfin_24 = amplitude;
      40: rfin_40 = amplitude;
      60: rfin_60 = amplitude;
      default: $fatal(1, "model_measure: no input for band %0d", band);
    endcase
  endtask

  function automatic real output_of(int band);
    case (band)
      24: return rfout_24;
      40: return rfout_40;
      60: return rfout_60;
      default: return rfout_low;
    endcase
  endfunction

  // one sample a noise draw, halfway between draws
  task automatic measure(int band, output real mean, output real rms);
    real total = 0.0;
    real squares = 0.0;
    real sample;
    repeat (SAMPLES) begin
      #(PERIOD);
      sample = output_of(band);
      total += sample;
      squares += sample ** 2;
    end
    mean = total / SAMPLES;
    rms = $sqrt(squares / SAMPLES);
  endtask

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // amplitude of the incident wave that makes this power available from 50 ohm
  function automatic real amplitude_of(real dbm);
    return $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  // gain at one input amplitude
  // We read the output at +a and at -a within one noise draw, which cancels the noise, and then
  // wait out the draw so that the next call starts halfway between draws again.
  task automatic gain_at(int band, real amplitude, output real gain);
    real positive, negative;
    drive(band, amplitude);
    #1;
    positive = output_of(band);
    drive(band, -amplitude);
    #1;
    negative = output_of(band);
    drive(band, 0.0);
    #(PERIOD - 2);
    gain = (positive - negative) / (2.0 * amplitude);
  endtask

  // input level in dBm at which the gain falls 1 dB below small_signal, by bisection
  task automatic compression_point(int band, real small_signal, output real level);
    real low = -80.0;
    real high = 40.0;
    real gain;
    gain_at(band, amplitude_of(high), gain);
    if (db(gain) > db(small_signal) - COMPRESSION_DB)
      $fatal(1, "model_measure: band %0d is not 1 dB down at %.0f dBm", band, high);
    repeat (40) begin
      level = (low + high) / 2.0;
      gain_at(band, amplitude_of(level), gain);
      if (db(gain) <= db(small_signal) - COMPRESSION_DB) high = level;
      else low = level;
    end
    level = (low + high) / 2.0;
  endtask

  real mean, rms;

  // figures of one mode
  real gain_24, gain_40, gain_60;
  real nf_24, nf_60;
  real supply_low, supply_24, supply_60;
  real ip1db_24, ip1db_60;

  task automatic measure_gains;
    gain_at(24, DRIVE, gain_24);
    gain_at(40, DRIVE, gain_40);
    gain_at(60, DRIVE, gain_60);
  endtask

  // the model's in-phase noise, referred back through the gain
  task automatic measure_noise;
    measure(24, mean, rms);
    nf_24 = 10.0 * $log10((rms / (gain_24 * $sqrt(THERMAL))) ** 2);
    measure(60, mean, rms);
    nf_60 = 10.0 * $log10((rms / (gain_60 * $sqrt(THERMAL))) ** 2);
  endtask

  // below 2 GHz has no noise
  task automatic measure_supply;
    vcc_ripple_low = 1.0;
    #(PERIOD);
    supply_low = rfout_low;
    vcc_ripple_low = 0.0;
    vcc_ripple_24 = 1.0;
    measure(24, mean, rms);
    supply_24 = mean;
    vcc_ripple_24 = 0.0;
    vcc_ripple_60 = 1.0;
    measure(60, mean, rms);
    supply_60 = mean;
    vcc_ripple_60 = 0.0;
  endtask

  // the gains, noise, supply and compression of the present power setting, under names ending in
  // mode
  task automatic report_stages(string mode);
    measure_gains();
    if (compression) begin
      compression_point(24, gain_24, ip1db_24);
      compression_point(60, gain_60, ip1db_60);
    end
    measure_noise();
    measure_supply();
    $display("model_gain_24%s_db = %.4f", mode, db(gain_24));
    $display("model_gain_40%s_db = %.4f", mode, db(gain_40));
    $display("model_gain_60%s_db = %.4f", mode, db(gain_60));
    $display("model_rejection%s_db = %.4f", mode,
             db(gain_24 < gain_60 ? gain_24 : gain_60) - db(gain_40));
    $display("model_nf_24%s_db = %.4f", mode, nf_24);
    $display("model_nf_60%s_db = %.4f", mode, nf_60);
    $display("model_supply_low%s_db = %.4f", mode, db(supply_low));
    $display("model_supply_24%s_db = %.4f", mode, db(supply_24));
    $display("model_supply_60%s_db = %.4f", mode, db(supply_60));
    if (compression) begin
      $display("model_ip1db_24%s_dbm = %.4f", mode, ip1db_24);
      $display("model_ip1db_60%s_dbm = %.4f", mode, ip1db_60);
    end
  endtask

  initial begin
    #(PERIOD / 2.0);
    report_stages("");
    lp = 1'b1;
    report_stages("_lp");

    // standby, feedthrough and ripple
    en = 1'b0;
    measure_gains();
    measure_supply();
    $display("model_gain_24_standby_db = %.4f", db(gain_24));
    $display("model_gain_40_standby_db = %.4f", db(gain_40));
    $display("model_gain_60_standby_db = %.4f", db(gain_60));
    $display("model_supply_low_standby_db = %.4f", db(supply_low));
    $display("model_supply_24_standby_db = %.4f", db(supply_24));
    $display("model_supply_60_standby_db = %.4f", db(supply_60));
    $finish;
  end

endmodule
