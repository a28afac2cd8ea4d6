`timescale 1ps/1fs

// Figures of the lna2460 model, measured at its ports one input at a time.
module model_measure #(
  parameter string parameter_file = "",
  parameter integer seed = 1
);

  localparam real BANDWIDTH = 1e9;
  localparam real PERIOD = 1.0e12 / BANDWIDTH;
  localparam int SAMPLES = 4096;
  localparam real DRIVE = 0.01;
  localparam real THERMAL = 1.380649e-23 * 290.0 * BANDWIDTH * 50.0;

  real rfin_24 = 0.0, rfin_40 = 0.0, rfin_60 = 0.0;
  real vcc_ripple_low = 0.0, vcc_ripple_24 = 0.0, vcc_ripple_60 = 0.0;
  real rfout_24, rfout_40, rfout_60, rfout_low;

  lna2460 #(
    .parameter_file(parameter_file),
    .noise_bandwidth(BANDWIDTH),
    .seed(seed)
  ) amplifier (
    .rfin_24(rfin_24),
    .rfin_40(rfin_40),
    .rfin_60(rfin_60),
    .vcc_ripple_low(vcc_ripple_low),
    .vcc_ripple_24(vcc_ripple_24),
    .vcc_ripple_60(vcc_ripple_60),
    .rfout_24(rfout_24),
    .rfout_40(rfout_40),
    .rfout_60(rfout_60),
    .rfout_low(rfout_low)
  );

  always @(rfout_24, rfout_40, rfout_60, rfout_low)
    if (rfout_24 != rfout_24 || rfout_40 != rfout_40 || rfout_60 != rfout_60
        || rfout_low != rfout_low)
      $fatal(1, "model_measure: an output is NaN at %0t", $time);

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

  real mean, rms;
  real gain_24, gain_40, gain_60;
  real nf_24, nf_60;
  real supply_low, supply_24, supply_60;

  initial begin
    #(PERIOD / 2.0);

    rfin_24 = DRIVE;
    measure(24, mean, rms);
    gain_24 = mean / DRIVE;
    rfin_24 = 0.0;
    rfin_40 = DRIVE;
    measure(40, mean, rms);
    gain_40 = mean / DRIVE;
    rfin_40 = 0.0;
    rfin_60 = DRIVE;
    measure(60, mean, rms);
    gain_60 = mean / DRIVE;
    rfin_60 = 0.0;

    // the model's in-phase noise, referred back through the gain
    measure(24, mean, rms);
    nf_24 = 10.0 * $log10((rms / (gain_24 * $sqrt(THERMAL))) ** 2);
    measure(60, mean, rms);
    nf_60 = 10.0 * $log10((rms / (gain_60 * $sqrt(THERMAL))) ** 2);

    // below 2 GHz has no noise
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

    $display("model_gain_24_db = %.4f", db(gain_24));
    $display("model_gain_40_db = %.4f", db(gain_40));
    $display("model_gain_60_db = %.4f", db(gain_60));
    $display("model_rejection_db = %.4f", db(gain_24 < gain_60 ? gain_24 : gain_60) - db(gain_40));
    $display("model_nf_24_db = %.4f", nf_24);
    $display("model_nf_60_db = %.4f", nf_60);
    $display("model_supply_low_db = %.4f", db(supply_low));
    $display("model_supply_24_db = %.4f", db(supply_24));
    $display("model_supply_60_db = %.4f", db(supply_60));
    $finish;
  end

endmodule
