// Wake-up of the regulator model under the transistor wake-up bench's stimulus.
`timescale 1ns/1ps

module wake_tb;

  logic CLK = 1'b0, EN = 1'b0, RANGE = 1'b1;
  real  VIN, ILOAD = 0.0, VOUT;
  logic PG;
  int   wave;
  string path;

  insera_ldo_model regulator (.*);

  // CLOCK AND ENABLE
  // As the bench's sources cross mid-supply: clock edges at 1 ns + k 125 ns, EN at 1.006 us.
  initial begin
    #1 CLK = 1'b1;
    forever #62.5 CLK = ~CLK;
  end

  initial #1006 EN = 1'b1;

  // LOAD
  // 1 mA, fading out below 0.2 V like the bench's sink.
  always #1 ILOAD = 1e-3 * (VOUT < 0.2 ? VOUT / 0.2 : 1.0);

  // RECORD
  initial begin
    if (!$value$plusargs("vin=%f", VIN)) $fatal(1, "wake_tb: +vin=VOLTS is missing");
    if (!$value$plusargs("wave=%s", path)) $fatal(1, "wake_tb: +wave=FILE is missing");
    wave = $fopen(path, "w");
    if (wave == 0) $fatal(1, "wake_tb: cannot write %s", path);
    repeat (1201) begin
      $fdisplay(wave, "%.4e %.6f", $realtime * 1e-9, VOUT);
      #5;
    end
    $fclose(wave);
    $finish;
  end

endmodule
