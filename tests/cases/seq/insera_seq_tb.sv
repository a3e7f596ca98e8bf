// Directed checks of insera_seq against the step table, edge by edge.
`timescale 1ns/1ps

module insera_seq_tb;

  logic       CLK = 1'b0, EN, RANGE = 1'b1, PGCMP = 1'b0;
  logic       bias_en, boost, range_hi, gate_en, preload, pg;
  logic [4:0] seg_en;

  insera_seq dut (.*);

  always #62.5 CLK = ~CLK;

  // TRACE
  // Edge n is the n-th rising clock edge after EN rose, and trace[n] holds the outputs just after it.
  localparam int PG = 0, PRELOAD = 1, SEG0 = 2, SEG1 = 3, SEG2 = 4, SEG3 = 5, SEG4 = 6;
  localparam int GATE_EN = 7, RANGE_HI = 8, BOOST = 9, BIAS_EN = 10;
  localparam int LAST_EDGE = 255;

  logic [10:0] trace [0:LAST_EDGE];
  int          edge_count = 0;
  int          failures = 0;
  int          unknown_outputs = 0;
  logic [10:0] outputs;

  assign outputs = {bias_en, boost, range_hi, gate_en, seg_en, preload, pg};

  always @(posedge CLK) begin
    #1;
    if ($isunknown(outputs))
      unknown_outputs++;
    if (EN && edge_count < LAST_EDGE) begin
      edge_count++;
      trace[edge_count] = outputs;
    end
  end

  function automatic int first_edge(int index, logic value, int from = 1);
    for (int n = from; n <= edge_count; n++)
      if (trace[n][index] === value)
        return n;
    return -1;
  endfunction

  function automatic int changes(int index, int from, int to);
    int count = 0;
    for (int n = from + 1; n <= to; n++)
      if (trace[n][index] !== trace[n - 1][index])
        count++;
    return count;
  endfunction

  task automatic expect_edge(string what, int got, int expected);
    if (got != expected) begin
      failures++;
      $display("FAIL %s: edge %0d, expected %0d", what, got, expected);
    end
  endtask

  task automatic expect_true(string what, logic condition);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // STIMULUS HELPERS
  // Inputs move 20 ns after a falling clock edge, so the next rising edge samples them.
  task automatic after_edge(int n);
    wait (edge_count >= n);
    @(negedge CLK);
    #20;
  endtask

  task automatic wake(logic range_value);
    EN = 1'b0;
    PGCMP = 1'b0;
    RANGE = range_value;
    repeat (3) @(negedge CLK);
    for (int n = 0; n <= LAST_EDGE; n++)
      trace[n] = 'x;
    trace[0] = '0;
    edge_count = 0;
    #20 EN = 1'b1;
    #1 expect_true("bias_en follows EN", bias_en === 1'b1 && boost === 1'b0);
  endtask

  task automatic expect_wake(string name, int settle);
    expect_edge({name, " boost rise"}, first_edge(BOOST, 1), 3);
    expect_edge({name, " range_hi rise"}, first_edge(RANGE_HI, 1), 3);
    expect_edge({name, " gate_en rise"}, first_edge(GATE_EN, 1), 5);
    expect_edge({name, " seg0 rise"}, first_edge(SEG0, 1), 5);
    expect_edge({name, " preload rise"}, first_edge(PRELOAD, 1), 5);
    expect_edge({name, " seg1 rise"}, first_edge(SEG1, 1), 6);
    expect_edge({name, " seg2 rise"}, first_edge(SEG2, 1), 7);
    expect_edge({name, " seg3 rise"}, first_edge(SEG3, 1), 8);
    expect_edge({name, " seg4 rise"}, first_edge(SEG4, 1), 9);
    expect_edge({name, " boost fall"}, first_edge(BOOST, 0, 3), settle);
  endtask

  // SCENARIOS
  initial begin
    #0.5 EN = 1'b0;
    #0.5 expect_true("outputs low in reset", outputs === '0);

    // Heavy wake, comparator synchronized on edge 14, so Settle starts on 16 and ends on 20
    wake(1'b1);
    after_edge(12);
    PGCMP = 1'b1;
    after_edge(30);
    expect_wake("heavy wake", 16);
    expect_edge("heavy wake pg rise", first_edge(PG, 1), 20);
    expect_edge("heavy wake preload fall", first_edge(PRELOAD, 0, 5), 20);
    expect_true("heavy wake keeps range_hi", trace[30][RANGE_HI] && trace[30][SEG4]);

    // Comparator already high during Segments: Boost ends with them, on edge 10
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(20);
    expect_wake("early comparator", 10);
    expect_edge("early comparator pg rise", first_edge(PG, 1), 14);

    // No comparator: the time-out ends Boost 24 ticks after Ramp, and pg waits for the comparator
    wake(1'b1);
    after_edge(40);
    expect_wake("time-out", 29);
    expect_edge("time-out pg stays low", first_edge(PG, 1), -1);
    PGCMP = 1'b1;
    after_edge(45);
    expect_edge("time-out pg rise", first_edge(PG, 1), 43);

    // Light RANGE at wake: the wake ends in a hand-over to light
    wake(1'b0);
    after_edge(12);
    PGCMP = 1'b1;
    after_edge(40);
    expect_wake("light wake", 16);
    expect_edge("light wake pg rise", first_edge(PG, 1), 20);
    expect_edge("light wake seg4 fall", first_edge(SEG4, 0, 9), 20);
    expect_edge("light wake seg3 fall", first_edge(SEG3, 0, 8), 24);
    expect_edge("light wake seg2 fall", first_edge(SEG2, 0, 7), 28);
    expect_edge("light wake seg1 fall", first_edge(SEG1, 0, 6), 32);
    expect_edge("light wake range_hi fall", first_edge(RANGE_HI, 0, 3), 33);
    expect_edge("light wake preload fall", first_edge(PRELOAD, 0, 5), 35);
    expect_edge("light wake seg0 stays", first_edge(SEG0, 0, 5), -1);

    // Hand-over to light and back to heavy while On
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(30);
    RANGE = 1'b0;
    after_edge(50);
    RANGE = 1'b1;
    after_edge(75);
    expect_edge("hand-overs run without preload", first_edge(PRELOAD, 1, 31), -1);
    expect_edge("to light seg4 fall", first_edge(SEG4, 0, 10), 33);
    expect_edge("to light seg3 fall", first_edge(SEG3, 0, 9), 37);
    expect_edge("to light seg2 fall", first_edge(SEG2, 0, 8), 41);
    expect_edge("to light seg1 fall", first_edge(SEG1, 0, 7), 45);
    expect_edge("to light range_hi fall", first_edge(RANGE_HI, 0, 4), 46);
    expect_edge("to heavy range_hi rise", first_edge(RANGE_HI, 1, 46), 53);
    expect_edge("to heavy seg1 rise", first_edge(SEG1, 1, 45), 55);
    expect_edge("to heavy seg2 rise", first_edge(SEG2, 1, 41), 59);
    expect_edge("to heavy seg3 rise", first_edge(SEG3, 1, 37), 63);
    expect_edge("to heavy seg4 rise", first_edge(SEG4, 1, 33), 67);
    expect_true("pg held through hand-overs", changes(PG, 14, 75) == 0 && trace[75][PG]);

    // RANGE rises on the first edge of a hand-over to light: it is taken when that one ends,
    // and the hand-over to heavy then runs its full 14 ticks
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(30);
    RANGE = 1'b0;
    after_edge(31);
    RANGE = 1'b1;
    after_edge(70);
    expect_edge("late heavy range_hi fall", first_edge(RANGE_HI, 0, 4), 46);
    expect_edge("late heavy range_hi rise", first_edge(RANGE_HI, 1, 46), 47);
    expect_edge("late heavy seg1 rise", first_edge(SEG1, 1, 45), 49);
    expect_edge("late heavy seg4 rise", first_edge(SEG4, 1, 33), 61);
    expect_edge("late heavy without preload", first_edge(PRELOAD, 1, 31), -1);

    // RANGE falls during a hand-over to heavy: the hand-over to light follows at once
    wake(1'b0);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(30);
    RANGE = 1'b1;
    after_edge(34);
    RANGE = 1'b0;
    after_edge(70);
    expect_edge("reversal range_hi rise", first_edge(RANGE_HI, 1, 28), 33);
    expect_edge("reversal seg4 rise", first_edge(SEG4, 1, 15), 47);
    expect_edge("reversal seg4 fall", first_edge(SEG4, 0, 47), 48);
    expect_edge("reversal range_hi fall", first_edge(RANGE_HI, 0, 33), 61);
    expect_edge("reversal preload fall", first_edge(PRELOAD, 0, 5), 29);
    expect_edge("reversal without preload", first_edge(PRELOAD, 1, 29), -1);

    // pg deglitch: 7 low samples of the synchronized comparator keep pg, 8 clear it on the 8th
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(30);
    PGCMP = 1'b0;
    after_edge(37);
    PGCMP = 1'b1;
    after_edge(50);
    PGCMP = 1'b0;
    after_edge(58);
    PGCMP = 1'b1;
    after_edge(70);
    expect_edge("pg kept through 7 low ticks", first_edge(PG, 0, 14), 60);
    expect_edge("pg back after the comparator", first_edge(PG, 1, 60), 61);

    // Shutdown is asynchronous: EN falls mid-cycle during a hand-over
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(30);
    RANGE = 1'b0;
    after_edge(34);
    expect_true("busy before shutdown", gate_en && !seg_en[4] && range_hi && pg);
    #10 EN = 1'b0;
    #1 expect_true("every output low at once", outputs === '0);
    @(posedge CLK);
    #5 expect_true("outputs stay low", outputs === '0);

    // Shutdown with the clock stopped
    wake(1'b1);
    after_edge(20);
    force CLK = 1'b0;
    #300 EN = 1'b0;
    #1 expect_true("reset without a clock", outputs === '0);
    release CLK;
    repeat (3) @(posedge CLK);
    #5;

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
