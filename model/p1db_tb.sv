// masthead-lna model compression sweep

`timescale 1ps/1fs

module p1db_tb;

  `include "lna_corner.svh"

  localparam real SAMPLE_RATE_HZ = 4.224e9;
  localparam integer SEED = 1;

  localparam real PERIOD_PS = 1.0e12 / SAMPLE_RATE_HZ;
  localparam real PI = 3.14159265358979323846;
  localparam real Z0_OHM = 50.0;

  // Sweep at 4 GHz: sub-band 2, +40 MHz, 1056 samples (10 periods of the tone)
  localparam real TONE_HZ = 40.0e6;
  localparam int RECORD = 1056;
  localparam int WARM_UP = 32;
  localparam real FIRST_DBM = -40.0;
  localparam real LAST_DBM = 30.0;
  localparam real STEP_DB = 1.0;

  logic en = 1'b0;
  logic [1:0] band = 2'd2;
  real in_i = 0.0;
  real in_q = 0.0;
  real out_i;
  real out_q;

  lna_corner #(
    .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ),
    .SEED(SEED)
  ) dut (
    .en(en),
    .band(band),
    .in_i(in_i),
    .in_q(in_q),
    .out_i(out_i),
    .out_q(out_q)
  );

  int sample_index = 0;
  real amplitude = 0.0;

  // Advance one model sample with the tone on its input
  task step;
    real angle;
    angle = 2.0 * PI * TONE_HZ * (sample_index + 1) / SAMPLE_RATE_HZ;
    in_i = amplitude * $cos(angle);
    in_q = amplitude * $sin(angle);
    #(PERIOD_PS);
    sample_index++;
    if (out_i - out_i != 0.0 || out_q - out_q != 0.0)
      $fatal(1, "output is %g%+gj at sample %0d", out_i, out_q, sample_index);
  endtask

  // Output power of the tone in dBm, by correlation over the record
  task measure(output real pout_dbm);
    real angle, sum_i, sum_q;
    repeat (WARM_UP)
      step();
    sum_i = 0.0;
    sum_q = 0.0;
    repeat (RECORD) begin
      step();
      angle = 2.0 * PI * TONE_HZ * sample_index / SAMPLE_RATE_HZ;
      sum_i += out_i * $cos(angle) + out_q * $sin(angle);
      sum_q += out_q * $cos(angle) - out_i * $sin(angle);
    end
    pout_dbm = 10.0 * $log10((sum_i * sum_i + sum_q * sum_q) / (RECORD * RECORD) / (2.0 * Z0_OHM) / 1.0e-3);
  endtask

  initial begin
    real pin_dbm, pout_dbm, gain_db, small_gain_db, compression_db;
    real last_pin_dbm, last_compression_db, fraction;
    bit compressed;

    // Enable and settle
    #(PERIOD_PS / 2.0);
    en = 1'b1;
    repeat ($rtoi((ENABLE_DELAY_NS + ENABLE_TAU_NS * $ln(1.0e7)) * 1000.0 / PERIOD_PS) + WARM_UP)
      step();

    // Step the input until the gain has fallen by more than 1 dB
    compressed = 0;
    last_pin_dbm = FIRST_DBM;
    last_compression_db = 0.0;
    for (pin_dbm = FIRST_DBM; pin_dbm <= LAST_DBM + 0.001 && !compressed; pin_dbm += STEP_DB) begin
      amplitude = $sqrt(2.0 * Z0_OHM * 1.0e-3 * 10.0 ** (pin_dbm / 10.0));
      measure(pout_dbm);
      gain_db = pout_dbm - pin_dbm;
      if (pin_dbm == FIRST_DBM)
        small_gain_db = gain_db;
      compression_db = small_gain_db - gain_db;
      $display("point %.1f %.4f %.4f %.4f", pin_dbm, pout_dbm, gain_db, compression_db);

      // Interpolate the 1 dB point between this step and the last
      if (compression_db > 1.0) begin
        compressed = 1;
        fraction = (1.0 - last_compression_db) / (compression_db - last_compression_db);
        $display("input_p1db_dbm = %.4f", last_pin_dbm + fraction * STEP_DB);
        $display("output_p1db_dbm = %.4f", last_pin_dbm + fraction * STEP_DB + small_gain_db - 1.0);
      end
      last_pin_dbm = pin_dbm;
      last_compression_db = compression_db;
    end

    $display("small_signal_gain_db = %.4f", small_gain_db);
    if (!compressed)
      $display("no 1 dB compression up to %.1f dBm", LAST_DBM);
    $finish;
  end

endmodule
