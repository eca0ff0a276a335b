// masthead-lna complex-baseband model

`timescale 1ps/1fs

module lna #(
  parameter real SAMPLE_RATE_HZ = 4.224e9,
  parameter real GAIN_DB_1 = 0.0,
  parameter real GAIN_DB_2 = 0.0,
  parameter real GAIN_DB_3 = 0.0,
  parameter real PHASE_DEG_1 = 0.0,
  parameter real PHASE_DEG_2 = 0.0,
  parameter real PHASE_DEG_3 = 0.0,
  parameter real DELAY_PS_1 = 0.0,
  parameter real DELAY_PS_2 = 0.0,
  parameter real DELAY_PS_3 = 0.0,
  parameter real NF_DB_1 = 0.0,
  parameter real NF_DB_2 = 0.0,
  parameter real NF_DB_3 = 0.0,
  parameter real IIP3_DBM = 100.0,
  parameter real ENABLE_DELAY_NS = 0.0,
  parameter real ENABLE_TAU_NS = 0.0,
  parameter integer SEED = 1
) (
  input logic en,
  input logic [1:0] band,
  input real in_i,
  input real in_q,
  output real out_i,
  output real out_q
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_KELVIN = 290.0;
  localparam real Z0_OHM = 50.0;
  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_PS = 1.0e12 / SAMPLE_RATE_HZ;

  // A3^2 = 2 * 50 * 10^((IIP3 - 30) / 10), in V^2
  localparam real A3_SQUARED = 2.0 * Z0_OHM * 10.0 ** ((IIP3_DBM - 30.0) / 10.0);

  // Size the history for the longest delay of the three sub-bands
  localparam int TAPS = 6;
  localparam real LONGEST_PS = DELAY_PS_1 > DELAY_PS_2 ?
      (DELAY_PS_1 > DELAY_PS_3 ? DELAY_PS_1 : DELAY_PS_3) :
      (DELAY_PS_2 > DELAY_PS_3 ? DELAY_PS_2 : DELAY_PS_3);
  localparam int HISTORY = (LONGEST_PS > 0.0 ? $rtoi(LONGEST_PS * 1.0e-12 * SAMPLE_RATE_HZ) : 0) + TAPS + 2;

  real gain_i[1:3];
  real gain_q[1:3];
  real delay_ps[1:3];
  real noise_figure_db[1:3];
  real noise_sigma[1:3];
  int delay_whole[1:3];
  real taps[1:3][0:TAPS-1];

  // Each sample is written twice, at k and k + HISTORY, so that the taps read without a wrap.
  real history_i[0:2*HISTORY-1];
  real history_q[0:2*HISTORY-1];
  int newest = 0;

  integer seed = SEED;
  realtime enable_time = 0.0;
  bit en_reported = 0;
  bit band_reported = 0;

  // Fill the per-band constants
  initial begin
    real gain_db[1:3];
    real phase_deg[1:3];
    real samples;
    real fraction;

    gain_db = '{GAIN_DB_1, GAIN_DB_2, GAIN_DB_3};
    phase_deg = '{PHASE_DEG_1, PHASE_DEG_2, PHASE_DEG_3};
    delay_ps = '{DELAY_PS_1, DELAY_PS_2, DELAY_PS_3};
    noise_figure_db = '{NF_DB_1, NF_DB_2, NF_DB_3};

    for (int n = 1; n <= 3; n++) begin
      // G e^{j phi}, G = 10^(GAIN_DB / 20)
      gain_i[n] = 10.0 ** (gain_db[n] / 20.0) * $cos(phase_deg[n] * PI / 180.0);
      gain_q[n] = 10.0 ** (gain_db[n] / 20.0) * $sin(phase_deg[n] * PI / 180.0);

      // Input-referred noise: variance 50 k T0 Fs (F - 1) on each of I and Q
      noise_sigma[n] = $sqrt(Z0_OHM * BOLTZMANN * T0_KELVIN * SAMPLE_RATE_HZ
                             * (10.0 ** (noise_figure_db[n] / 10.0) - 1.0));

      // A negative delay cannot be made causal, so it is flagged and run at zero
      if (delay_ps[n] < 0.0) begin
        $error("lna: DELAY_PS_%0d = %g ps is negative, the model uses 0", n, delay_ps[n]);
        delay_ps[n] = 0.0;
      end

      // Centre the six Lagrange taps on the delay where the history allows it
      samples = delay_ps[n] * 1.0e-12 * SAMPLE_RATE_HZ;
      delay_whole[n] = $rtoi(samples) - TAPS / 2 + 1;
      if (delay_whole[n] < 0)
        delay_whole[n] = 0;
      fraction = samples - delay_whole[n];
      for (int i = 0; i < TAPS; i++) begin
        taps[n][i] = 1.0;
        for (int j = 0; j < TAPS; j++)
          if (j != i)
            taps[n][i] *= (fraction - j) / (i - j);
      end
    end

    for (int k = 0; k < 2 * HISTORY; k++) begin
      history_i[k] = 0.0;
      history_q[k] = 0.0;
    end
    out_i = 0.0;
    out_q = 0.0;
  end

  always @(posedge en)
    enable_time = $realtime;

  // Run one sample
  always #(PERIOD_PS) begin
    int b, k;
    bit valid;
    real x_i, x_q, magnitude_sq, scale;
    real delayed_i, delayed_q, linear_i, linear_q;
    real elapsed_ns, envelope;

    // Check the controls
    valid = 1;
    b = 2;
    if ($isunknown(en)) begin
      valid = 0;
      if (!en_reported)
        $error("lna: en is unknown");
      en_reported = 1;
    end else if (en && ($isunknown(band) || band == 2'd0)) begin
      valid = 0;
      if (!band_reported)
        $error("lna: band is %b, not 1, 2 or 3", band);
      band_reported = 1;
    end else if (en) begin
      b = band;
    end

    // Add the input-referred noise
    // Two draws are made every sample, so that the noise sequence depends only on the sample count.
    x_i = in_i + noise_sigma[b] * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    x_q = in_q + noise_sigma[b] * $dist_normal(seed, 0, 1000000) * 1.0e-6;

    // Cubic: y = x (1 - |x|^2 / A3^2), held at its peak above |x|^2 = A3^2 / 3
    magnitude_sq = x_i * x_i + x_q * x_q;
    if (magnitude_sq > A3_SQUARED / 3.0)
      scale = 2.0 / 3.0 * $sqrt(A3_SQUARED / 3.0 / magnitude_sq);
    else
      scale = 1.0 - magnitude_sq / A3_SQUARED;
    newest = newest == HISTORY - 1 ? 0 : newest + 1;
    history_i[newest] = x_i * scale;
    history_q[newest] = x_q * scale;
    history_i[newest + HISTORY] = history_i[newest];
    history_q[newest + HISTORY] = history_q[newest];

    // Delay by the group delay
    k = newest + HISTORY - delay_whole[b];
    delayed_i = taps[b][0] * history_i[k] + taps[b][1] * history_i[k - 1] + taps[b][2] * history_i[k - 2]
              + taps[b][3] * history_i[k - 3] + taps[b][4] * history_i[k - 4] + taps[b][5] * history_i[k - 5];
    delayed_q = taps[b][0] * history_q[k] + taps[b][1] * history_q[k - 1] + taps[b][2] * history_q[k - 2]
              + taps[b][3] * history_q[k - 3] + taps[b][4] * history_q[k - 4] + taps[b][5] * history_q[k - 5];

    // Apply the gain and phase
    linear_i = gain_i[b] * delayed_i - gain_q[b] * delayed_q;
    linear_q = gain_q[b] * delayed_i + gain_i[b] * delayed_q;

    // Enable: m = 1 - exp(-(t - delay) / tau) after the dead time
    envelope = 0.0;
    if (valid && en) begin
      elapsed_ns = ($realtime - enable_time) / 1000.0;
      if (elapsed_ns >= ENABLE_DELAY_NS)
        envelope = ENABLE_TAU_NS > 0.0 ? 1.0 - $exp(-(elapsed_ns - ENABLE_DELAY_NS) / ENABLE_TAU_NS) : 1.0;
    end

    if (envelope == 0.0) begin
      out_i = 0.0;
      out_q = 0.0;
    end else begin
      out_i = envelope * linear_i;
      out_q = envelope * linear_q;
    end
  end

endmodule
