// masthead-lna model testbench

`timescale 1ps/1fs

module lna_tb;

  `include "lna_corner.svh"

  localparam real SAMPLE_RATE_HZ = 4.224e9;
  localparam integer SEED = 1;

  localparam real PERIOD_PS = 1.0e12 / SAMPLE_RATE_HZ;
  localparam real PI = 3.14159265358979323846;
  localparam real Z0_OHM = 50.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_KELVIN = 290.0;

  // Records: 4224 samples are 1 us, so every tone on a whole MHz fits whole periods
  localparam int RECORD = 4224;
  localparam int TWO_TONE_RECORD = 4 * RECORD;
  localparam int NOISE_RECORD = 16384;
  localparam int WARM_UP = 32;
  localparam int CAPACITY = 65536;

  // Tones
  localparam real DELAY_OFFSET_HZ = 100.0e6;
  localparam real S21_OFFSET_HZ = 40.0e6;
  localparam real TWO_TONE_OFFSET_HZ = 40.0e6;
  localparam real SUB_BAND_HALF_HZ = 264.0e6;
  localparam real SMALL_DBM = IIP3_DBM - 40.0 < -40.0 ? IIP3_DBM - 40.0 : -40.0;

  // The two tones sit 25 dB under the intercept, so that IM3 stands 50 dB under them and well
  // clear of the model's noise, while compression moves the result by only 0.04 dB.
  localparam real TWO_TONE_DBM = IIP3_DBM - 25.0;

  // The settling tone is driven 10 dB past the intercept, into the model's clamp, because
  // the clamp holds the amplitude and input noise then cannot move the 1 % crossing.
  localparam real SETTLE_DBM = IIP3_DBM + 10.0;

  // Tolerances
  localparam real GAIN_TOLERANCE_DB = 0.02;
  localparam real PHASE_TOLERANCE_DEG = 0.1;
  localparam real DELAY_TOLERANCE_PS = 1.0;
  localparam real NF_TOLERANCE_DB = 0.2;
  localparam real IIP3_TOLERANCE_DB = 0.25;
  localparam real SETTLE_TOLERANCE_NS = 0.25;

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

  int tones = 0;
  real tone_hz[0:2];
  real tone_amplitude[0:2];
  real tone_phase[0:2];

  int sample_index = 0;
  int record_start = 0;
  real record_i[0:CAPACITY-1];
  real record_q[0:CAPACITY-1];
  real record_time[0:CAPACITY-1];
  real spectrum_i[0:NOISE_RECORD-1];
  real spectrum_q[0:NOISE_RECORD-1];

  int failures = 0;
  real expected_gain_db[1:3];
  real expected_phase_deg[1:3];
  real expected_delay_ps[1:3];
  real expected_nf_db[1:3];
  real measured_gain[1:3];

  function real amplitude_of(real dbm);
    return $sqrt(2.0 * Z0_OHM * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function real dbm_of(real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * Z0_OHM) / 1.0e-3);
  endfunction

  function real wrap_deg(real angle);
    while (angle > 180.0)
      angle -= 360.0;
    while (angle <= -180.0)
      angle += 360.0;
    return angle;
  endfunction

  function real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  task report(string name, real value);
    $display("%s = %.4f", name, value);
  endtask

  task check(string name, real model, real expected, real tolerance);
    bit pass;
    pass = absolute(model - expected) <= tolerance;
    $display("check %s: model %.4f, expected %.4f, tolerance %.4f, %s",
             name, model, expected, tolerance, pass ? "pass" : "FAIL");
    if (!pass)
      failures++;
  endtask

  // Drive one sample of the tones
  task drive(int index);
    real sum_i, sum_q, angle;
    sum_i = 0.0;
    sum_q = 0.0;
    for (int t = 0; t < tones; t++) begin
      angle = 2.0 * PI * tone_hz[t] * index / SAMPLE_RATE_HZ + tone_phase[t];
      sum_i += tone_amplitude[t] * $cos(angle);
      sum_q += tone_amplitude[t] * $sin(angle);
    end
    in_i = sum_i;
    in_q = sum_q;
  endtask

  // Advance one model sample: drive its input, then read its output half a period later
  task step;
    drive(sample_index + 1);
    #(PERIOD_PS);
    sample_index++;
    if ($isunknown(en) || $isunknown(band))
      $fatal(1, "en or band is unknown at sample %0d", sample_index);
    if (out_i - out_i != 0.0 || out_q - out_q != 0.0)
      $fatal(1, "output is %g%+gj at sample %0d", out_i, out_q, sample_index);
  endtask

  task run(int count);
    repeat (count)
      step();
  endtask

  task capture(int count, bit must_move);
    bit moved;
    if (count > CAPACITY)
      $fatal(1, "a record of %0d samples exceeds the capacity of %0d", count, CAPACITY);
    moved = 0;
    record_start = sample_index + 1;
    for (int k = 0; k < count; k++) begin
      step();
      record_i[k] = out_i;
      record_q[k] = out_q;
      record_time[k] = $realtime - PERIOD_PS / 2.0;
      if (out_i != 0.0 || out_q != 0.0)
        moved = 1;
    end
    if (must_move && !moved)
      $fatal(1, "output stuck at zero while enabled, samples %0d to %0d", record_start, sample_index);
  endtask

  // Correlate the record with one tone, referred to the drive's sample index
  task correlate(real hz, int count, output real value_i, output real value_q);
    real angle, c, s;
    value_i = 0.0;
    value_q = 0.0;
    for (int k = 0; k < count; k++) begin
      angle = 2.0 * PI * hz * (record_start + k) / SAMPLE_RATE_HZ;
      c = $cos(angle);
      s = $sin(angle);
      value_i += record_i[k] * c + record_q[k] * s;
      value_q += record_q[k] * c - record_i[k] * s;
    end
    value_i /= count;
    value_q /= count;
  endtask

  function real magnitude(real value_i, real value_q);
    return $sqrt(value_i * value_i + value_q * value_q);
  endfunction

  function real angle_deg(real value_i, real value_q);
    return $atan2(value_q, value_i) * 180.0 / PI;
  endfunction

  // Transform spectrum_i/q in place (radix 2)
  task transform(int count);
    int j, half, a, b;
    real angle, w_i, w_q, t_i, t_q, swap;

    j = 0;
    for (int i = 0; i < count - 1; i++) begin
      if (i < j) begin
        swap = spectrum_i[i]; spectrum_i[i] = spectrum_i[j]; spectrum_i[j] = swap;
        swap = spectrum_q[i]; spectrum_q[i] = spectrum_q[j]; spectrum_q[j] = swap;
      end
      half = count / 2;
      while (half >= 1 && (j & half)) begin
        j ^= half;
        half /= 2;
      end
      j |= half;
    end

    for (int size = 2; size <= count; size *= 2) begin
      for (int k = 0; k < size / 2; k++) begin
        angle = -2.0 * PI * k / size;
        w_i = $cos(angle);
        w_q = $sin(angle);
        for (int start = 0; start < count; start += size) begin
          a = start + k;
          b = a + size / 2;
          t_i = w_i * spectrum_i[b] - w_q * spectrum_q[b];
          t_q = w_i * spectrum_q[b] + w_q * spectrum_i[b];
          spectrum_i[b] = spectrum_i[a] - t_i;
          spectrum_q[b] = spectrum_q[a] - t_q;
          spectrum_i[a] += t_i;
          spectrum_q[a] += t_q;
        end
      end
    end
  endtask

  task one_tone(real hz, real dbm);
    tones = 1;
    tone_hz[0] = hz;
    tone_amplitude[0] = amplitude_of(dbm);
    tone_phase[0] = 0.3;
  endtask

  task two_tones(real low_hz, real high_hz, real dbm);
    tones = 2;
    tone_hz[0] = low_hz;
    tone_hz[1] = high_hz;
    tone_amplitude[0] = amplitude_of(dbm);
    tone_amplitude[1] = amplitude_of(dbm);
    tone_phase[0] = -1.1;
    tone_phase[1] = 0.7;
  endtask

  // Measure the time from en rising to the output within 1 % of its final amplitude
  task measure_settling;
    int count, last_outside;
    real rise_time, final_amplitude, level, threshold, fraction, crossing, settle_ns, off_peak;

    one_tone(0.0, SETTLE_DBM);
    band = 2'd2;
    en = 1'b0;
    off_peak = 0.0;
    for (int k = 0; k < 4 * WARM_UP; k++) begin
      step();
      if (magnitude(out_i, out_q) > off_peak)
        off_peak = magnitude(out_i, out_q);
    end
    check("disabled_output", off_peak, 0.0, 0.0);

    en = 1'b1;
    rise_time = $realtime;
    count = $rtoi((ENABLE_DELAY_NS + ENABLE_TAU_NS * $ln(1.0e7)) * 1000.0 / PERIOD_PS) + 256;
    capture(count, 1);

    final_amplitude = 0.0;
    for (int k = count - 64; k < count; k++)
      final_amplitude += magnitude(record_i[k], record_q[k]) / 64.0;

    last_outside = -1;
    for (int k = 0; k < count; k++)
      if (absolute(magnitude(record_i[k], record_q[k]) - final_amplitude) > 0.01 * final_amplitude)
        last_outside = k;

    if (last_outside < 0) begin
      crossing = record_time[0];
    end else if (last_outside == count - 1) begin
      crossing = record_time[count - 1];
    end else begin
      level = magnitude(record_i[last_outside], record_q[last_outside]);
      threshold = level < final_amplitude ? 0.99 * final_amplitude : 1.01 * final_amplitude;
      fraction = (threshold - level) / (magnitude(record_i[last_outside + 1], record_q[last_outside + 1]) - level);
      crossing = record_time[last_outside] + fraction * PERIOD_PS;
    end
    settle_ns = (crossing - rise_time) / 1000.0;
    report("settle_ns", settle_ns);
    check("settle_ns", settle_ns, ENABLE_DELAY_NS + ENABLE_TAU_NS * $ln(100.0), SETTLE_TOLERANCE_NS);
  endtask

  task measure_gain(int n);
    real value_i, value_q, phase_deg;
    band = n;
    one_tone(0.0, SMALL_DBM);
    run(WARM_UP);
    capture(RECORD, 1);
    correlate(0.0, RECORD, value_i, value_q);
    measured_gain[n] = magnitude(value_i, value_q) / tone_amplitude[0];
    report($sformatf("gain_db_%0d", n), 20.0 * $log10(measured_gain[n]));
    check($sformatf("gain_db_%0d", n), 20.0 * $log10(measured_gain[n]), expected_gain_db[n], GAIN_TOLERANCE_DB);

    // Unwrap the phase next to the expected one, so that +-180 degrees compare
    phase_deg = angle_deg(value_i, value_q) - tone_phase[0] * 180.0 / PI;
    phase_deg = expected_phase_deg[n] + wrap_deg(phase_deg - expected_phase_deg[n]);
    check($sformatf("phase_deg_%0d", n), phase_deg, expected_phase_deg[n], PHASE_TOLERANCE_DEG);
  endtask

  // Group delay from the phase step between tones either side of the centre
  task measure_delay(int n);
    real low_i, low_q, high_i, high_q, step_deg, delay_ps;
    band = n;
    two_tones(-DELAY_OFFSET_HZ, DELAY_OFFSET_HZ, SMALL_DBM);
    run(WARM_UP);
    capture(RECORD, 1);
    correlate(-DELAY_OFFSET_HZ, RECORD, low_i, low_q);
    correlate(DELAY_OFFSET_HZ, RECORD, high_i, high_q);
    step_deg = wrap_deg((angle_deg(high_i, high_q) - tone_phase[1] * 180.0 / PI)
                        - (angle_deg(low_i, low_q) - tone_phase[0] * 180.0 / PI));
    delay_ps = -step_deg / 360.0 / (2.0 * DELAY_OFFSET_HZ) * 1.0e12;
    report($sformatf("delay_ps_%0d", n), delay_ps);
    check($sformatf("delay_ps_%0d", n), delay_ps, expected_delay_ps[n], DELAY_TOLERANCE_PS);
  endtask

  task measure_s21_4ghz;
    real value_i, value_q, gain_db;
    band = 2'd2;
    one_tone(S21_OFFSET_HZ, SMALL_DBM);
    run(WARM_UP);
    capture(RECORD, 1);
    correlate(S21_OFFSET_HZ, RECORD, value_i, value_q);
    gain_db = 20.0 * $log10(magnitude(value_i, value_q) / tone_amplitude[0]);
    report("s21_4ghz_db", gain_db);
    check("s21_4ghz_db", gain_db, GAIN_DB_2, GAIN_TOLERANCE_DB);
  endtask

  // Noise figure from the output noise density inside the sub-band
  // The interpolator shapes white noise outside +-264 MHz, so only bin_count inside it are averaged.
  task measure_noise(int n);
    int bin_count, signed_bin;
    real density, excess, nf_db;
    band = n;
    tones = 0;
    run(WARM_UP);
    capture(NOISE_RECORD, 0);
    for (int k = 0; k < NOISE_RECORD; k++) begin
      spectrum_i[k] = record_i[k];
      spectrum_q[k] = record_q[k];
    end
    transform(NOISE_RECORD);

    bin_count = 0;
    density = 0.0;
    for (int k = 0; k < NOISE_RECORD; k++) begin
      signed_bin = k < NOISE_RECORD / 2 ? k : k - NOISE_RECORD;
      if (absolute(signed_bin * SAMPLE_RATE_HZ / NOISE_RECORD) < SUB_BAND_HALF_HZ) begin
        density += spectrum_i[k] * spectrum_i[k] + spectrum_q[k] * spectrum_q[k];
        bin_count++;
      end
    end

    // E|X_k|^2 = 2 N G^2 sigma^2 for sigma^2 on each of I and Q at the input
    excess = density / bin_count / (2.0 * NOISE_RECORD * measured_gain[n] * measured_gain[n])
             / (Z0_OHM * BOLTZMANN * T0_KELVIN * SAMPLE_RATE_HZ);
    nf_db = 10.0 * $log10(1.0 + excess);
    report($sformatf("nf_db_%0d", n), nf_db);
    check($sformatf("nf_db_%0d", n), nf_db, expected_nf_db[n], NF_TOLERANCE_DB);
  endtask

  // IIP3 = Pin + (Pfund - PIM3) / 2 from two tones in sub-band 2
  task measure_iip3;
    real low_i, low_q, high_i, high_q, im3_low_i, im3_low_q, im3_high_i, im3_high_q;
    real lower_dbm, upper_dbm, iip3_dbm;
    band = 2'd2;
    two_tones(-TWO_TONE_OFFSET_HZ, TWO_TONE_OFFSET_HZ, TWO_TONE_DBM);
    run(WARM_UP);
    capture(TWO_TONE_RECORD, 1);
    correlate(-TWO_TONE_OFFSET_HZ, TWO_TONE_RECORD, low_i, low_q);
    correlate(TWO_TONE_OFFSET_HZ, TWO_TONE_RECORD, high_i, high_q);
    correlate(-3.0 * TWO_TONE_OFFSET_HZ, TWO_TONE_RECORD, im3_low_i, im3_low_q);
    correlate(3.0 * TWO_TONE_OFFSET_HZ, TWO_TONE_RECORD, im3_high_i, im3_high_q);
    lower_dbm = TWO_TONE_DBM + (dbm_of(magnitude(low_i, low_q)) - dbm_of(magnitude(im3_low_i, im3_low_q))) / 2.0;
    upper_dbm = TWO_TONE_DBM + (dbm_of(magnitude(high_i, high_q)) - dbm_of(magnitude(im3_high_i, im3_high_q))) / 2.0;
    iip3_dbm = (lower_dbm + upper_dbm) / 2.0;
    report("iip3_dbm", iip3_dbm);
    check("iip3_dbm", iip3_dbm, IIP3_DBM, IIP3_TOLERANCE_DB);
  endtask

  initial begin
    bit small_signal;
    small_signal = $test$plusargs("small_signal");

    expected_gain_db = '{GAIN_DB_1, GAIN_DB_2, GAIN_DB_3};
    expected_phase_deg = '{PHASE_DEG_1, PHASE_DEG_2, PHASE_DEG_3};
    expected_delay_ps = '{DELAY_PS_1, DELAY_PS_2, DELAY_PS_3};
    expected_nf_db = '{NF_DB_1, NF_DB_2, NF_DB_3};

    // Start half a period after the model's samples
    #(PERIOD_PS / 2.0);

    // Enable
    if (small_signal) begin
      en = 1'b1;
      run($rtoi((ENABLE_DELAY_NS + ENABLE_TAU_NS * $ln(1.0e5)) * 1000.0 / PERIOD_PS) + WARM_UP);
    end else begin
      measure_settling();
    end

    // Measure the small-signal figures
    for (int n = 1; n <= 3; n++)
      measure_gain(n);
    for (int n = 1; n <= 3; n++)
      measure_delay(n);
    measure_s21_4ghz();

    // Measure noise and intercept
    if (!small_signal) begin
      for (int n = 1; n <= 3; n++)
        measure_noise(n);
      measure_iip3();
    end

    $display("tb_failures = %0d", failures);
    $finish;
  end

endmodule
