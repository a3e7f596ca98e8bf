// Single-vector shell of insera_seq for ngspice's d_cosim, whose first node is the most significant bit.
`timescale 1ns/1ps

module insera_seq_cosim_top (
  input  logic [4:0]  controls,   // CLK EN RANGE PGCMP SUP_OK
  output logic [10:0] outputs     // bias_en boost range_hi gate_en seg_en[0:4] preload pg
);

  // INPUT HOLD
  // adc_bridge reads X between its thresholds, and 0-X-1 would be two clock edges. Each input
  // therefore keeps its last known level. It starts at X, so the first 0 on EN is a reset edge.
  logic [4:0] held;

  always @(controls)
    for (int index = 0; index < 5; index++)
      if (controls[index] === 1'b0 || controls[index] === 1'b1)
        held[index] = controls[index];

  // SEQUENCER
  logic [4:0] seg_en;

  insera_seq sequencer (
    .CLK      (held[4]),
    .EN       (held[3]),
    .RANGE    (held[2]),
    .PGCMP    (held[1]),
    .SUP_OK   (held[0]),
    .bias_en  (outputs[10]),
    .boost    (outputs[9]),
    .range_hi (outputs[8]),
    .gate_en  (outputs[7]),
    .seg_en   (seg_en),
    .preload  (outputs[1]),
    .pg       (outputs[0])
  );

  assign outputs[6:2] = {seg_en[0], seg_en[1], seg_en[2], seg_en[3], seg_en[4]};

endmodule
