// Reset of the sequencer and the regulator model from unknown inputs.
`timescale 1ns/1ps

module insera_seq_reset_tb;

  logic CLK, EN, RANGE;
  real  VIN = 5.0, ILOAD = 1e-3, VOUT;
  logic PG;

  insera_ldo_model regulator (.*);

  int failures = 0;
  int unknown_outputs = 0;
  int unknown_before = 0;

  // OUTPUT CHECK
  // Each unknown output counts once per look. VOUT is unknown when it is not a finite number.
  task automatic look(string when, logic after_reset);
    string names = "";
    int    count = 0;

    if ($isunknown(regulator.sequencer.bias_en))  begin count++; names = {names, " bias_en"}; end
    if ($isunknown(regulator.sequencer.boost))    begin count++; names = {names, " boost"}; end
    if ($isunknown(regulator.sequencer.range_hi)) begin count++; names = {names, " range_hi"}; end
    if ($isunknown(regulator.sequencer.gate_en))  begin count++; names = {names, " gate_en"}; end
    if ($isunknown(regulator.sequencer.seg_en))   begin count++; names = {names, " seg_en"}; end
    if ($isunknown(regulator.sequencer.preload))  begin count++; names = {names, " preload"}; end
    if ($isunknown(regulator.sequencer.pg))       begin count++; names = {names, " pg"}; end
    if ($isunknown(PG))                           begin count++; names = {names, " PG"}; end
    if (VOUT != VOUT || VOUT - VOUT != 0.0)       begin count++; names = {names, " VOUT"}; end

    if (!after_reset) begin
      unknown_before += count;
    end else if (count != 0) begin
      unknown_outputs += count;
      $display("FAIL %s: unknown%s", when, names);
    end
  endtask

  // SCENARIO
  initial begin
    // Unknown inputs, then a clock that runs while EN and RANGE stay unknown
    #100 look("with unknown inputs", 1'b0);
    CLK = 1'b0;
    repeat (8) #62.5 CLK = ~CLK;
    look("after four clock edges with EN unknown", 1'b0);
    if (unknown_before == 0) begin
      failures++;
      $display("FAIL no output was unknown before reset, so the reset is not exercised");
    end
    $display("outputs unknown before reset: %0d", unknown_before);

    fork
      forever #62.5 CLK = ~CLK;
    join_none

    // Reset with RANGE still unknown, mid-cycle
    @(posedge CLK);
    #40 EN = 1'b0;
    #1 look("1 ns after EN fell", 1'b1);
    if ({regulator.sequencer.bias_en, regulator.sequencer.boost, regulator.sequencer.range_hi,
         regulator.sequencer.gate_en, regulator.sequencer.seg_en, regulator.sequencer.preload,
         regulator.sequencer.pg, PG} !== '0) begin
      failures++;
      $display("FAIL the controls and PG are not all low 1 ns after EN fell");
    end
    repeat (8) begin
      @(posedge CLK);
      #1 look("in reset with RANGE unknown", 1'b1);
    end

    // A light wake-up and a hand-over to heavy reach every register
    @(negedge CLK);
    #20 RANGE = 1'b0;
    EN = 1'b1;
    repeat (48) begin
      @(posedge CLK);
      #1 look("during the light wake-up", 1'b1);
    end
    if (regulator.sequencer.state.name() != "ON" || regulator.sequencer.range_hi !== 1'b0) begin
      failures++;
      $display("FAIL the light wake-up did not end in On with range_hi low");
    end
    @(negedge CLK);
    #20 RANGE = 1'b1;
    repeat (24) begin
      @(posedge CLK);
      #1 look("during the hand-over to heavy", 1'b1);
    end
    if (regulator.sequencer.seg_en !== 5'b11111) begin
      failures++;
      $display("FAIL the hand-over to heavy did not end with every segment on");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
