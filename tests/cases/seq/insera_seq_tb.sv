// Directed checks of insera_seq against the step table, edge by edge.
`timescale 1ns/1ps

module insera_seq_tb;

  logic       CLK = 1'b0, EN, RANGE = 1'b1, PGCMP = 1'b0, SUP_OK = 1'b1;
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
  logic        hold_trace [0:LAST_EDGE];  // the sequencer's held preload, inside the fade's output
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
      hold_trace[edge_count] = dut.preload_hold;
    end
  end

  function automatic int first_edge(int index, logic value, int from = 1);
    for (int n = from; n <= edge_count; n++)
      if (trace[n][index] === value)
        return n;
    return -1;
  endfunction

  function automatic int first_hold(logic value, int from);
    for (int n = from; n <= edge_count; n++)
      if (hold_trace[n] === value)
        return n;
    return -1;
  endfunction

  function automatic int high_ticks(int index, int from, int to);
    int count = 0;
    for (int n = from; n <= to; n++)
      if (trace[n][index] === 1'b1)
        count++;
    return count;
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

  task automatic wake(logic range_value, logic supply_good = 1'b1);
    EN = 1'b0;
    PGCMP = 1'b0;
    RANGE = range_value;
    SUP_OK = supply_good;
    repeat (3) @(negedge CLK);
    for (int n = 0; n <= LAST_EDGE; n++) begin
      trace[n] = 'x;
      hold_trace[n] = 'x;
    end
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

  // SUPPLY FAULT
  // SUP_OK falls mid-cycle after ticks_in edges in the named state, stays low for 4 ticks and returns.
  // Its release passes two flops as EN's does, so the fresh wake-up keeps the step table from the
  // return, with the comparator already high.
  task automatic supply_fault(string state_name, logic range_value, int ticks_in);
    string what = {"SUP_OK low in ", state_name, range_value ? " (heavy)" : " (light)"};
    int    fault_edge, return_edge;

    wake(range_value);
    fork
      begin
        after_edge(12);
        PGCMP = 1'b1;
      end
    join_none
    if (state_name == "TO_LIGHT" || state_name == "TO_HEAVY") begin
      wait_state(what, "ON", 60);
      after_edge(edge_count + 4);
      RANGE = !range_value;
    end
    wait_state(what, state_name, 60);
    repeat (ticks_in) @(posedge CLK);
    #10;
    if (dut.state.name() != state_name) begin
      failures++;
      $display("FAIL %s: the sequencer is in %s", what, dut.state.name());
    end
    fault_edge = edge_count;
    SUP_OK = 1'b0;
    #1 expect_true({what, ": controls low at once"}, outputs === 11'b1_0_0_0_00000_0_0);
    after_edge(fault_edge + 4);
    expect_true({what, ": controls stay low"}, trace[fault_edge + 1] === 11'b1_0_0_0_00000_0_0
                && changes(BOOST, fault_edge + 1, fault_edge + 4) == 0 && outputs === 11'b1_0_0_0_00000_0_0);
    SUP_OK = 1'b1;
    return_edge = edge_count;
    after_edge(return_edge + 24);
    expect_edge({what, ": boost rise"}, first_edge(BOOST, 1, fault_edge + 1), return_edge + 3);
    expect_edge({what, ": range_hi rise"}, first_edge(RANGE_HI, 1, fault_edge + 1), return_edge + 3);
    expect_edge({what, ": gate_en rise"}, first_edge(GATE_EN, 1, fault_edge + 1), return_edge + 5);
    expect_edge({what, ": preload rise"}, first_edge(PRELOAD, 1, fault_edge + 1), return_edge + 5);
    expect_edge({what, ": seg4 rise"}, first_edge(SEG4, 1, fault_edge + 1), return_edge + 9);
    expect_edge({what, ": boost fall"}, first_edge(BOOST, 0, return_edge + 3), return_edge + 10);
    expect_edge({what, ": pg rise"}, first_edge(PG, 1, fault_edge + 1), return_edge + 14);
  endtask

  task automatic wait_state(string what, string name, int limit);
    for (int n = 0; n < limit; n++) begin
      if (dut.state.name() == name) return;
      @(posedge CLK);
      #2;
    end
    failures++;
    $display("FAIL %s: the sequencer did not reach %s within %0d ticks", what, name, limit);
  endtask

  // STATE CODES
  localparam int TO_HEAVY_CODE = int'(insera_seq_states::TO_HEAVY);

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
    after_edge(110);
    expect_wake("light wake", 16);
    expect_edge("light wake pg rise", first_edge(PG, 1), 20);
    expect_edge("light wake seg4 fall", first_edge(SEG4, 0, 9), 20);
    expect_edge("light wake seg3 fall", first_edge(SEG3, 0, 8), 24);
    expect_edge("light wake seg2 fall", first_edge(SEG2, 0, 7), 28);
    expect_edge("light wake seg1 fall", first_edge(SEG1, 0, 6), 32);
    expect_edge("light wake range_hi fall", first_edge(RANGE_HI, 0, 3), 33);
    expect_edge("light wake preload fall", first_edge(PRELOAD, 0, 5), 35);
    expect_edge("light wake preload hold fall", first_hold(1'b0, 5), 35);
    // The fade from edge 36: duty 255/256 losing 1/16 a tick, 10, 4, 2 and 1 high ticks in the
    // first four windows of 16, and its last pulse on edge 88.
    expect_true("light wake fade, edges 36 to 51", high_ticks(PRELOAD, 36, 51) == 10);
    expect_true("light wake fade, edges 52 to 67", high_ticks(PRELOAD, 52, 67) == 4);
    expect_true("light wake fade, edges 68 to 83", high_ticks(PRELOAD, 68, 83) == 2);
    expect_true("light wake fade, edges 84 to 99", high_ticks(PRELOAD, 84, 99) == 1);
    expect_edge("light wake fade, first pulse", first_edge(PRELOAD, 1, 36), 36);
    expect_edge("light wake fade ends", first_edge(PRELOAD, 1, 89), -1);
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
    expect_edge("hand-overs run without preload", first_hold(1'b1, 31), -1);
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
    expect_edge("late heavy without preload", first_hold(1'b1, 31), -1);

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
    expect_edge("reversal without preload", first_hold(1'b1, 29), -1);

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
    expect_edge("recovery boost rise", first_edge(BOOST, 1, 10), 60);
    expect_edge("recovery boost fall", first_edge(BOOST, 0, 60), 62);
    expect_edge("pg back after Settle", first_edge(PG, 1, 60), 66);
    expect_edge("recovery without preload", first_hold(1'b1, 21), -1);
    expect_edge("recovery cuts the fade", first_edge(PRELOAD, 1, 60), -1);
    expect_true("recovery keeps every segment", changes(SEG4, 9, 70) == 0 && changes(SEG1, 6, 70) == 0
                && changes(GATE_EN, 5, 70) == 0 && changes(RANGE_HI, 3, 70) == 0);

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

    // Recovery in the light range keeps seg0 alone and range_hi low
    wake(1'b0);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(40);
    PGCMP = 1'b0;
    after_edge(52);
    PGCMP = 1'b1;
    after_edge(70);
    expect_edge("light recovery pg fall", first_edge(PG, 0, 14), 50);
    expect_edge("light recovery boost rise", first_edge(BOOST, 1, 10), 50);
    expect_edge("light recovery boost fall", first_edge(BOOST, 0, 50), 56);
    expect_edge("light recovery pg rise", first_edge(PG, 1, 50), 60);
    expect_true("light recovery keeps the light word", changes(SEG0, 36, 70) == 0 && changes(SEG1, 36, 70) == 0
                && changes(RANGE_HI, 36, 70) == 0 && !trace[55][SEG1] && trace[55][SEG0] && !trace[55][RANGE_HI]);
    expect_edge("light recovery without preload", first_hold(1'b1, 36), -1);
    expect_edge("light recovery cuts the fade", first_edge(PRELOAD, 1, 50), -1);

    // A recovery that times out: one Boost of 24 ticks, then On with pg low and no second Boost
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(30);
    PGCMP = 1'b0;
    after_edge(100);
    expect_edge("time-out recovery boost rise", first_edge(BOOST, 1, 10), 40);
    expect_edge("time-out recovery boost fall", first_edge(BOOST, 0, 40), 64);
    expect_edge("time-out recovery runs once", first_edge(BOOST, 1, 64), -1);
    expect_edge("time-out recovery pg stays low", first_edge(PG, 1, 40), -1);
    PGCMP = 1'b1;
    after_edge(110);
    expect_edge("time-out recovery pg rise", first_edge(PG, 1, 40), 103);

    // Power good lost during a hand-over to light: the recovery starts when the hand-over ends
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(30);
    RANGE = 1'b0;
    PGCMP = 1'b0;
    after_edge(60);
    expect_edge("hand-over loss pg fall", first_edge(PG, 0, 14), 40);
    expect_edge("hand-over loss range_hi fall", first_edge(RANGE_HI, 0, 4), 46);
    expect_edge("hand-over loss boost rise", first_edge(BOOST, 1, 10), 47);
    expect_true("hand-over loss light word in Boost", trace[50][SEG0] && !trace[50][SEG1] && !trace[50][RANGE_HI]);

    // Ramp waits for SUP_OK, while Bias runs from EN
    wake(1'b1, 1'b0);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(8);
    SUP_OK = 1'b1;
    after_edge(30);
    expect_edge("late SUP_OK boost rise", first_edge(BOOST, 1), 3);
    expect_edge("late SUP_OK range_hi rise", first_edge(RANGE_HI, 1), 3);
    expect_edge("late SUP_OK gate_en rise", first_edge(GATE_EN, 1), 11);
    expect_edge("late SUP_OK seg4 rise", first_edge(SEG4, 1), 15);
    expect_edge("late SUP_OK pg rise", first_edge(PG, 1), 20);

    // A SUP_OK pulse too short to pass its synchronizer neither starts Ramp nor resets Bias
    wake(1'b1, 1'b0);
    after_edge(3);
    SUP_OK = 1'b1;
    #62.5 SUP_OK = 1'b0;
    after_edge(12);
    expect_edge("short SUP_OK gate_en", first_edge(GATE_EN, 1), -1);
    expect_true("short SUP_OK keeps Bias", changes(BOOST, 3, 12) == 0 && trace[12][BOOST] && trace[12][RANGE_HI]);
    SUP_OK = 1'b1;
    after_edge(20);
    expect_edge("short SUP_OK then good gate_en rise", first_edge(GATE_EN, 1), 15);

    // SUP_OK falls in every state: every control but bias_en drops at once, and a fresh wake-up
    // follows its return
    supply_fault("BIAS", 1'b1, 0);
    supply_fault("RAMP", 1'b1, 0);
    supply_fault("SEGMENTS", 1'b1, 2);
    supply_fault("BOOST", 1'b1, 1);
    supply_fault("SETTLE", 1'b1, 2);
    supply_fault("ON", 1'b1, 4);
    supply_fault("ON", 1'b0, 4);
    supply_fault("TO_LIGHT", 1'b1, 5);
    supply_fault("TO_HEAVY", 1'b0, 5);

    // SUP_OK falls with the clock stopped
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(20);
    force CLK = 1'b0;
    #300 SUP_OK = 1'b0;
    #1 expect_true("supply fault without a clock", outputs === 11'b1_0_0_0_00000_0_0);
    release CLK;
    repeat (3) @(posedge CLK);
    #5;

    // Every unused state code returns to Off on the next edge, and a fresh wake-up follows
    for (int code = TO_HEAVY_CODE + 1; code < 16; code++) begin
      wake(1'b1);
      after_edge(3);
      PGCMP = 1'b1;
      after_edge(24);
      force dut.state = insera_seq_states::state_t'(code);
      #1 release dut.state;
      after_edge(25);
      expect_true($sformatf("code %0d returns to Off", code),
                  dut.state.name() == "OFF" && trace[25] === 11'b1_0_0_0_00000_0_0);
      after_edge(40);
      expect_edge($sformatf("code %0d fresh gate_en", code), first_edge(GATE_EN, 1, 25), 28);
      expect_edge($sformatf("code %0d fresh seg4", code), first_edge(SEG4, 1, 25), 32);
      expect_edge($sformatf("code %0d fresh pg", code), first_edge(PG, 1, 25), 37);
    end

    // A segment word upset in On is rewritten from range_hi on the next edge
    wake(1'b1);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(24);
    force dut.seg_en = 5'b01010;
    #1 release dut.seg_en;
    expect_true("heavy word upset", seg_en === 5'b01010);
    after_edge(26);
    expect_true("heavy word healed", trace[25][SEG4:SEG0] === 5'b11111 && changes(PG, 20, 26) == 0
                && dut.state.name() == "ON");

    wake(1'b0);
    after_edge(3);
    PGCMP = 1'b1;
    after_edge(40);
    force dut.seg_en = 5'b11110;
    #1 release dut.seg_en;
    expect_true("light word upset", seg_en === 5'b11110);
    after_edge(42);
    expect_true("light word healed", trace[41][SEG4:SEG0] === 5'b00001 && changes(PG, 36, 42) == 0
                && dut.state.name() == "ON");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
