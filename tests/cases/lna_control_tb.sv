// Model control faults

`timescale 1ps/1fs

module lna_control_tb;

  localparam real PERIOD_PS = 1.0e12 / 4.224e9;

  logic en = 1'b0;
  logic [1:0] band = 2'd2;
  real in_i = 0.01;
  real in_q = 0.0;
  real out_i;
  real out_q;
  real peak;

  lna #(.GAIN_DB_2(13.0), .DELAY_PS_2(190.0)) dut (
    .en(en), .band(band), .in_i(in_i), .in_q(in_q), .out_i(out_i), .out_q(out_q)
  );

  // Hold for a number of samples and print the largest output magnitude
  task hold(string name, int count);
    peak = 0.0;
    repeat (count) begin
      #(PERIOD_PS);
      if (out_i * out_i + out_q * out_q > peak)
        peak = out_i * out_i + out_q * out_q;
    end
    $display("%s peak = %g", name, $sqrt(peak));
  endtask

  initial begin
    #(PERIOD_PS / 2.0);
    hold("disabled", 16);
    en = 1'b1;
    hold("enabled", 16);
    band = 2'd0;
    hold("band_0", 16);
    band = 2'bx1;
    hold("band_x", 16);
    band = 2'd3;
    hold("band_3", 16);
    en = 1'bx;
    hold("en_x", 16);
    en = 1'b0;
    band = 2'd0;
    hold("disabled_band_0", 16);
    $finish;
  end

endmodule
