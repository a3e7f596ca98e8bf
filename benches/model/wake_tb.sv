// Wake-up of the regulator model under the stimulus of a transistor wake-up bench.
`timescale 1ns/1ps

module wake_tb;

  logic CLK = 1'b0, EN = 1'b0, RANGE;
  real  VIN, ILOAD = 0.0, VOUT;
  logic PG;
  real  load, v_start, stop;
  int   wave;
  string path;

  insera_ldo_model regulator (.*);

  // CLOCK AND ENABLE
  // As the benches' sources cross mid-supply: clock edges at 1 ns + k 125 ns, EN at 1.006 us.
  initial begin
    #1 CLK = 1'b1;
    forever #62.5 CLK = ~CLK;
  end

  initial #1006 EN = 1'b1;

  // LOAD
  // The benches' sink, which fades out below 0.2 V.
  always #1 ILOAD = load * (VOUT < 0.2 ? VOUT / 0.2 : 1.0);

  // RECORD
  // A pre-charged output starts at v_start, as the benches' .ic sets it.
  initial begin
    logic range_value;

    if (!$value$plusargs("vin=%f", VIN)) $fatal(1, "wake_tb: +vin=VOLTS is missing");
    if (!$value$plusargs("range=%b", range_value)) $fatal(1, "wake_tb: +range=0|1 is missing");
    if (!$value$plusargs("load=%f", load)) $fatal(1, "wake_tb: +load=AMPS is missing");
    if (!$value$plusargs("vstart=%f", v_start)) $fatal(1, "wake_tb: +vstart=VOLTS is missing");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "wake_tb: +stop=SECONDS is missing");
    if (!$value$plusargs("wave=%s", path)) $fatal(1, "wake_tb: +wave=FILE is missing");
    RANGE = range_value;
    regulator.v_out = v_start;
    wave = $fopen(path, "w");
    if (wave == 0) $fatal(1, "wake_tb: cannot write %s", path);
    while ($realtime * 1e-9 <= stop + 1e-12) begin
      $fdisplay(wave, "%.4e %.6f", $realtime * 1e-9, VOUT);
      #5;
    end
    $fclose(wave);
    $finish;
  end

endmodule
