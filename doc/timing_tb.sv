// Light wake-up, hand-over to heavy and shutdown of the regulator model, traced for the timing diagram.
`timescale 1ns/1ps

module timing_tb;

  logic CLK = 1'b0, EN, RANGE = 1'b0;
  real  VIN = 5.0, ILOAD, VOUT;
  logic PG;

  insera_ldo_model regulator (.*);

  always #62.5 CLK = ~CLK;

  // EVENTS
  // Every pin moves half way between clock edges.
  localparam realtime TICK       = 125.0;                     // ns
  localparam realtime EN_RISE    = 1000.0;
  localparam realtime RANGE_RISE = 8500.0;
  localparam realtime LOAD_STEP  = RANGE_RISE + 20 * TICK;    // end of the 1 mA rule
  localparam realtime EN_FALL    = 15500.0;
  localparam realtime RUN_END    = 18000.0;
  localparam real     LIGHT_LOAD = 100e-6;                    // A
  localparam real     HEAVY_LOAD = 5e-3;

  real load = LIGHT_LOAD;

  // The sequencer resets on the falling edge of EN, so EN starts unknown and falls at 1 ns.
  initial begin
    #1 EN = 1'b0;
    #(EN_RISE - 1.0) EN = 1'b1;
    #(EN_FALL - EN_RISE) EN = 1'b0;
  end

  initial #(RANGE_RISE) RANGE = 1'b1;

  initial #(LOAD_STEP) load = HEAVY_LOAD;

  // LOAD
  // A current sink that fades out below 0.2 V, so that the shutdown discharge ends at VSS.
  always #1 ILOAD = load * (VOUT < 0.2 ? VOUT / 0.2 : 1.0);

  // TRACE
  // Icarus 13 finds an unknown bit in any concatenation that holds a vector, so $isunknown gets
  // the controls gathered on a wire.
  int          trace;
  string       path;
  logic [13:0] controls;

  assign controls = {EN, RANGE, regulator.bias_en, regulator.boost, regulator.range_hi, regulator.gate_en,
                     regulator.seg_en, regulator.preload, regulator.pgcmp, PG};

  initial begin
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "timing_tb: +trace=FILE is missing");
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "timing_tb: cannot write %s", path);
    $fdisplay(trace, "time EN RANGE bias_en boost range_hi gate_en seg_en preload pgcmp PG VOUT ILOAD");

    // The first row is at 5 ns, once EN has reset the sequencer
    #5;
    while ($realtime <= RUN_END) begin
      if ($isunknown(controls)) $fatal(1, "timing_tb: a control is unknown at %0.1f ns", $realtime);
      $fdisplay(trace, "%.4e %b %b %b %b %b %b %0d %b %b %b %.5f %.4e", $realtime * 1e-9, EN, RANGE,
                regulator.bias_en, regulator.boost, regulator.range_hi, regulator.gate_en,
                regulator.seg_en, regulator.preload, regulator.pgcmp, PG, VOUT, ILOAD);
      #5;
    end

    $fclose(trace);
    $finish;
  end

endmodule
