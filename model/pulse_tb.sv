// masthead-lna model envelope player

`timescale 1ps/1fs

module pulse_tb;

  `include "lna_corner.svh"

  localparam real SAMPLE_RATE_HZ = 4.224e9;
  localparam integer SEED = 1;

  localparam real PERIOD_PS = 1.0e12 / SAMPLE_RATE_HZ;
  localparam int WARM_UP = 32;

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

  initial begin
    string input_path, output_path;
    int source, sink, fields, count, sub_band;
    real value_i, value_q;

    if (!$value$plusargs("input=%s", input_path) || !$value$plusargs("output=%s", output_path))
      $fatal(1, "usage: vvp pulse_tb.vvp +input=FILE +output=FILE");
    source = $fopen(input_path, "r");
    if (source == 0)
      $fatal(1, "cannot read %s", input_path);
    sink = $fopen(output_path, "w");
    if (sink == 0)
      $fatal(1, "cannot write %s", output_path);

    // Enable and settle
    #(PERIOD_PS / 2.0);
    en = 1'b1;
    repeat ($rtoi((ENABLE_DELAY_NS + ENABLE_TAU_NS * $ln(1.0e7)) * 1000.0 / PERIOD_PS) + WARM_UP)
      #(PERIOD_PS);

    // Play one line a sample and write the output of that same sample
    count = 0;
    while (!$feof(source)) begin
      fields = $fscanf(source, "%d %f %f\n", sub_band, value_i, value_q);
      if (fields != 3)
        $fatal(1, "%s: line %0d has %0d fields, not 3", input_path, count + 1, fields);
      band = sub_band;
      in_i = value_i;
      in_q = value_q;
      #(PERIOD_PS);
      if (out_i - out_i != 0.0 || out_q - out_q != 0.0)
        $fatal(1, "output is %g%+gj at line %0d", out_i, out_q, count + 1);
      $fwrite(sink, "%.17e %.17e\n", out_i, out_q);
      count++;
    end
    $fclose(source);
    $fclose(sink);
    $display("samples = %0d", count);
    $finish;
  end

endmodule
