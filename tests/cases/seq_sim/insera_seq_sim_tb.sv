// Self-checking testbench of the regulator model and its sequencer, clocked at 8 MHz.
`timescale 1ns/1ps

module insera_seq_sim_tb;

  logic CLK = 1'b0, EN, RANGE = 1'b1;
  real  VIN = 5.0, ILOAD, VOUT;
  logic PG;

  insera_ldo_model regulator (.*);

  always #62.5 CLK = ~CLK;

  // STEP TABLE AND LIMITS
  localparam real     VOUT_LOW       = 3.201;    // 3.3 V within 3 %
  localparam real     VOUT_HIGH      = 3.399;
  localparam realtime WAKE_LIMIT     = 3000.0;   // ns from EN to the output within 2 %
  localparam int      RAMP_EDGE      = 5;        // 5th rising edge after EN
  localparam int      BOOST_TIMEOUT  = 24;       // ticks from Ramp
  localparam int      SETTLE_TICKS   = 4;
  localparam int      STEP_TICKS     = 4;        // between hand-over steps
  localparam int      HEAVY_WAIT     = 2;        // range_hi to seg1
  localparam int      PRELOAD_TAIL   = 2;        // range_hi fall to preload fall, light wake-up
  localparam int      PG_LOW_SAMPLES = 8;
  localparam int      RULE_TICKS     = 20;       // load within 1 mA after RANGE rises
  localparam int      LAST_TICK      = 16383;

  // LOAD
  real load  = 0.0;   // A, steady part, moved by ramps
  real pulse = 0.0;   // A, gate-driver pulses and drops

  assign ILOAD = load + pulse;

  // TRACE
  // Record n holds the controls 1 ns after the n-th rising clock edge of the run. Its preload bit is
  // the sequencer's held preload: the fade that follows the hold is checked tick by tick in
  // insera_seq_tb, and the model here takes the sequencer's preload output itself.
  localparam int BIT_PG = 0, BIT_PRELOAD = 1, BIT_SEG0 = 2, BIT_SEG1 = 3, BIT_SEG2 = 4, BIT_SEG3 = 5;
  localparam int BIT_SEG4 = 6, BIT_GATE_EN = 7, BIT_RANGE_HI = 8, BIT_BOOST = 9, BIT_BIAS_EN = 10;
  localparam logic [10:0] ON_HEAVY = 11'b101_1_11111_0_1;
  localparam logic [10:0] ON_LIGHT = 11'b100_1_00001_0_1;
  localparam logic [10:0] RECOVERY_KEPT = 11'b101_1_11111_1_0;   // all but boost and PG

  logic [10:0] trace [0:LAST_TICK];
  logic        comparator [0:LAST_TICK];   // the model's comparator through the testbench's own two flops
  logic        supervised [0:LAST_TICK];   // the model's SUP_OK through two more
  real         vout_sample [0:LAST_TICK];
  real         vout_low [0:LAST_TICK];      // extremes since the previous record
  real         vout_high [0:LAST_TICK];
  realtime     edge_time [0:LAST_TICK];
  int          tick = 0;

  logic [10:0] controls;
  logic [1:0]  comparator_sync = '0, supervisor_sync = '0;
  logic [4:0]  joined;
  real         vout_floor = 0.0, vout_ceiling = 0.0;

  int failures = 0;
  int unknown_outputs = 0;

  assign controls = {regulator.bias_en, regulator.boost, regulator.range_hi, regulator.gate_en,
                     regulator.seg_en, regulator.sequencer.preload_hold, PG};

  always @(posedge CLK)
    comparator_sync <= {comparator_sync[0], regulator.pgcmp};

  always @(posedge CLK or negedge regulator.sup_ok)
    supervisor_sync <= !regulator.sup_ok ? 2'b00 : {supervisor_sync[0], 1'b1};

  always @(VOUT) begin
    if (VOUT < vout_floor) vout_floor = VOUT;
    if (VOUT > vout_ceiling) vout_ceiling = VOUT;
  end

  always @(posedge CLK) begin
    #1;
    if (tick == LAST_TICK)
      $fatal(1, "insera_seq_sim_tb: trace full at %0t", $realtime);
    tick++;
    trace[tick]       = controls;
    comparator[tick]  = comparator_sync[1];
    supervised[tick]  = supervisor_sync[1];
    vout_sample[tick] = VOUT;
    vout_low[tick]    = vout_floor < VOUT ? vout_floor : VOUT;
    vout_high[tick]   = vout_ceiling > VOUT ? vout_ceiling : VOUT;
    edge_time[tick]   = $realtime - 1.0;
    vout_floor        = VOUT;
    vout_ceiling      = VOUT;

    if ($isunknown(controls) || VOUT != VOUT) begin
      unknown_outputs++;
      $display("FAIL unknown output after edge %0d: controls %b, VOUT %f", tick, controls, VOUT);
    end

    // Inrush limit
    joined = trace[tick][BIT_SEG4:BIT_SEG0] & ~trace[tick - 1][BIT_SEG4:BIT_SEG0];
    if ($countones(joined) > 1)
      fail($sformatf("segments %b joined together on edge %0d", joined, tick));
  end

  initial begin
    trace[0]      = '0;
    comparator[0] = 1'b0;
    supervised[0] = 1'b0;
  end

  // SHUTDOWN MONITORS
  // EN is the sequencer's asynchronous reset, so every control is checked 1 ns after it falls,
  // before any clock edge can act.
  real  vout_previous = 0.0;
  logic rose_while_off = 1'b0;

  always @(negedge EN) begin
    rose_while_off = 1'b0;
    #1;
    if (controls !== '0)
      fail($sformatf("EN fell at %0.1f ns but the controls are %b 1 ns later", $realtime - 1.0, controls));
  end

  always @(VOUT) begin
    if (EN === 1'b0 && VOUT > vout_previous && !rose_while_off) begin
      rose_while_off = 1'b1;
      fail($sformatf("the output rose from %.4f to %.4f V at %0.1f ns with EN low", vout_previous, VOUT,
                     $realtime));
    end
    vout_previous = VOUT;
  end

  // CHECK HELPERS
  task automatic fail(string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  function automatic string control_name(int index);
    case (index)
      BIT_PG:       return "PG";
      BIT_PRELOAD:  return "preload";
      BIT_GATE_EN:  return "gate_en";
      BIT_RANGE_HI: return "range_hi";
      BIT_BOOST:    return "boost";
      BIT_BIAS_EN:  return "bias_en";
      default:      return $sformatf("seg%0d", index - BIT_SEG0);
    endcase
  endfunction

  // Expected controls over a window of edges counted from a reference input change. A plan starts
  // from one control word, and each change sets one control from its edge to the end of the window.
  logic [10:0] expected [0:LAST_TICK];
  int          plan_origin, plan_last;
  string       plan_reference;

  task automatic plan(int origin, int last, logic [10:0] start, string reference);
    plan_origin    = origin;
    plan_last      = last;
    plan_reference = reference;
    for (int edge_index = 0; edge_index <= last; edge_index++)
      expected[origin + edge_index] = start;
  endtask

  task automatic change(int at, int index, logic value);
    for (int edge_index = at; edge_index <= plan_last; edge_index++)
      expected[plan_origin + edge_index][index] = value;
  endtask

  task automatic to_light(int first);
    change(first, BIT_SEG4, 1'b0);
    change(first + STEP_TICKS, BIT_SEG3, 1'b0);
    change(first + 2 * STEP_TICKS, BIT_SEG2, 1'b0);
    change(first + 3 * STEP_TICKS, BIT_SEG1, 1'b0);
    change(first + 3 * STEP_TICKS + 1, BIT_RANGE_HI, 1'b0);
  endtask

  task automatic to_heavy(int first);
    change(first, BIT_RANGE_HI, 1'b1);
    for (int segment = 1; segment <= 4; segment++)
      change(first + HEAVY_WAIT + (segment - 1) * STEP_TICKS, BIT_SEG0 + segment, 1'b1);
  endtask

  // Reports the first edge on which each control leaves the plan.
  task automatic compare(string what);
    logic [10:0] got, want;

    wait (tick >= plan_origin + plan_last);
    for (int index = 0; index <= BIT_BIAS_EN; index++)
      for (int edge_index = 0; edge_index <= plan_last; edge_index++) begin
        got  = trace[plan_origin + edge_index];
        want = expected[plan_origin + edge_index];
        if (got[index] !== want[index]) begin
          fail($sformatf("%s: %s is %b after edge %0d from %s, expected %b", what, control_name(index),
                         got[index], edge_index, plan_reference, want[index]));
          break;
        end
      end
  endtask

  task automatic expect_regulated(string what, int from, int to);
    real lowest = 1e9, highest = -1e9;

    wait (tick >= to);
    for (int n = from + 1; n <= to; n++) begin
      if (vout_low[n] < lowest) lowest = vout_low[n];
      if (vout_high[n] > highest) highest = vout_high[n];
    end
    if (lowest < VOUT_LOW || highest > VOUT_HIGH)
      fail($sformatf("%s: output %.4f to %.4f V, outside %.3f to %.3f V", what, lowest, highest,
                     VOUT_LOW, VOUT_HIGH));
  endtask

  task automatic expect_steady(string what, int index, logic value, int from, int to);
    wait (tick >= to);
    for (int n = from; n <= to; n++)
      if (trace[n][index] !== value) begin
        fail($sformatf("%s: %s is %b after edge %0d, expected %b throughout", what, control_name(index),
                       trace[n][index], n, value));
        break;
      end
  endtask

  // Waits for PG high with the output in its limits for 8 ticks in a row, within limit ticks.
  task automatic settle(string what, int limit);
    int good = 0;

    for (int n = 0; n < limit && good < 8; n++) begin
      @(posedge CLK);
      #2;
      good = PG === 1'b1 && VOUT >= VOUT_LOW && VOUT <= VOUT_HIGH ? good + 1 : 0;
    end
    if (good < 8) fail($sformatf("%s: PG and the output did not settle within %0d ticks", what, limit));
  endtask

  // STIMULUS HELPERS
  // Inputs move 20 ns after a falling clock edge, so the next rising edge samples them.
  int      en_tick, pin_tick;
  realtime en_time;

  task automatic input_slot();
    @(negedge CLK);
    #20;
  endtask

  task automatic after_edge(int n);
    wait (tick >= n);
    input_slot();
  endtask

  task automatic enable();
    input_slot();
    EN      = 1'b1;
    en_tick = tick;
    en_time = $realtime;
    #1;
    if (controls !== 11'b1_0_0_0_00000_0_0)
      fail($sformatf("bias_en must follow EN alone, controls %b 1 ns after EN rose", controls));
  endtask

  task automatic shut_down();
    @(posedge CLK);
    #40 EN = 1'b0;
  endtask

  task automatic change_range(logic value);
    input_slot();
    RANGE    = value;
    pin_tick = tick;
  endtask

  task automatic ramp_load(real target, int ticks);
    real start = load;
    int  steps = ticks * 25;

    for (int n = 1; n <= steps; n++)
      #5 load = start + (target - start) * n / steps;
  endtask

  // EN low with the output discharged, so that the next wake-up starts from VSS.
  task automatic power_down();
    real kept = load;

    if (EN === 1'b1) shut_down();
    load = 20e-3;
    for (int n = 0; n < 40 && VOUT > 0.0; n++) @(posedge CLK);
    if (VOUT > 0.0) fail($sformatf("the output is still at %.3f V after 40 ticks of discharge", VOUT));
    load = kept;
    repeat (4) @(posedge CLK);
  endtask

  task automatic start(logic range_value, real vin, real load_value);
    power_down();
    RANGE = range_value;
    VIN   = vin;
    load  = load_value;
    repeat (2) @(posedge CLK);
    enable();
  endtask

  task automatic wait_state(string what, string name, int limit);
    for (int n = 0; n < limit; n++) begin
      if (regulator.sequencer.state.name() == name) return;
      @(posedge CLK);
      #2;
    end
    fail($sformatf("%s: the sequencer did not reach %s within %0d ticks", what, name, limit));
  endtask

  // WAKE-UP CHECK
  // The whole step table from the EN edge, with Ramp waiting for SUP_OK as the testbench
  // synchronises it and Boost ended by the comparator, synchronised the same way, or by the
  // time-out. A wake-up may also start from VIN's return above the lockout with EN high, where the
  // controls start from bias_en alone, or with Bias already done. Returns the edge on which PG
  // rose, 0 if it did not.
  localparam int FROM_EN = 0, FROM_SUPPLY = 1, FROM_BIAS = 2;
  int wake_ramp, wake_boost_end;   // edges of the last wake-up checked, from its start

  task automatic check_wake(string what, logic heavy_end, logic timed, output int pg_rise,
                            input int start = FROM_EN);
    int ramp = 0, boost_end = 0, settle_end, last;

    pg_rise = 0;
    for (int edge_index = start == FROM_BIAS ? 1 : RAMP_EDGE; ramp == 0; edge_index++) begin
      wait (tick >= en_tick + edge_index - 1);
      if (supervised[en_tick + edge_index - 1]) ramp = edge_index;
    end
    wait (tick >= en_tick + ramp + BOOST_TIMEOUT);

    // Boost cannot end before the edge after seg4 joins, however early the comparator trips
    for (int edge_index = ramp + 5; boost_end == 0; edge_index++)
      if (edge_index == ramp + BOOST_TIMEOUT
          || comparator[en_tick + edge_index - 1] && comparator[en_tick + edge_index - 2])
        boost_end = edge_index;
    settle_end     = boost_end + SETTLE_TICKS;
    wake_ramp      = ramp;
    wake_boost_end = boost_end;
    last = heavy_end ? settle_end + 6 : settle_end + 3 * STEP_TICKS + 1 + PRELOAD_TAIL + 4;
    wait (tick >= en_tick + last);
    for (int edge_index = settle_end; edge_index <= last && pg_rise == 0; edge_index++)
      if (comparator[en_tick + edge_index - 1])
        pg_rise = edge_index;

    case (start)
      FROM_EN: begin
        plan(en_tick, last, '0, "EN");
        change(1, BIT_BIAS_EN, 1'b1);
      end
      FROM_SUPPLY: plan(en_tick, last, 11'b1_0_0_0_00000_0_0, "the supply's return");
      default:     plan(en_tick, last, 11'b1_1_1_0_00000_0_0, "the supply's return");
    endcase
    if (start != FROM_BIAS) begin
      change(3, BIT_BOOST, 1'b1);
      change(3, BIT_RANGE_HI, 1'b1);
    end
    change(ramp, BIT_GATE_EN, 1'b1);
    change(ramp, BIT_PRELOAD, 1'b1);
    for (int segment = 0; segment <= 4; segment++)
      change(ramp + segment, BIT_SEG0 + segment, 1'b1);
    change(boost_end, BIT_BOOST, 1'b0);
    if (heavy_end) begin
      change(settle_end, BIT_PRELOAD, 1'b0);
    end else begin
      to_light(settle_end);
      change(settle_end + 3 * STEP_TICKS + 1 + PRELOAD_TAIL, BIT_PRELOAD, 1'b0);
    end
    if (pg_rise != 0) change(pg_rise, BIT_PG, 1'b1);
    compare(what);

    if (pg_rise == 0) begin
      $display("%s: Boost ended on edge %0d, PG low to edge %0d", what, boost_end, last);
      if (timed) fail($sformatf("%s: PG did not rise by edge %0d from EN", what, last));
      return;
    end
    $display("%s: Boost ended on edge %0d, PG rose on edge %0d, %0.0f ns after EN", what, boost_end,
             pg_rise, edge_time[en_tick + pg_rise] - en_time);
    if (vout_sample[en_tick + pg_rise] < VOUT_LOW || vout_sample[en_tick + pg_rise] > VOUT_HIGH)
      fail($sformatf("%s: PG rose with the output at %.4f V", what, vout_sample[en_tick + pg_rise]));
    expect_regulated({what, " after PG"}, en_tick + pg_rise, en_tick + last);

    // The wake-up limit is on the output, within 2 % of its final value from 3 us after EN on.
    // PG follows later, through the comparator's delay, its synchroniser and Settle.
    if (timed)
      for (int edge_index = 1; edge_index <= last; edge_index++)
        if (edge_time[en_tick + edge_index] - en_time >= WAKE_LIMIT
            && (vout_sample[en_tick + edge_index] < 0.98 * vout_sample[en_tick + last]
                || vout_sample[en_tick + edge_index] > 1.02 * vout_sample[en_tick + last])) begin
          fail($sformatf("%s: the output is %.4f V on edge %0d, %0.0f ns after EN, outside 2 %% of %.4f V",
                         what, vout_sample[en_tick + edge_index], edge_index,
                         edge_time[en_tick + edge_index] - en_time, vout_sample[en_tick + last]));
          break;
        end
  endtask

  // PG FILTER CHECK
  // A drop is one run of low samples of the synchronised comparator. PG must hold through a run
  // shorter than the filter, and otherwise fall on the edge after the 8th low sample. That edge
  // starts a recovery: Boost until the comparator has been back for two samples or the time-out,
  // then Settle, with the segments, range_hi and the gate kept and no preload. PG rises on the edge
  // that ends Settle, or on the first one after it that follows a high comparator sample.
  task automatic check_pg_filter(string what, int from, int to, output int length);
    int first = 0, fall = 0, rise = 0, boost_end = 0, pg_due = 0;

    length = 0;
    wait (tick >= to);
    if (trace[from][BIT_PG] !== 1'b1) begin
      fail($sformatf("%s: PG is not high before the drop", what));
      return;
    end
    for (int n = from; n <= to && first == 0; n++)
      if (!comparator[n]) first = n;
    if (first != 0)
      while (first + length <= to && !comparator[first + length]) length++;
    for (int n = first + length; first != 0 && n <= to; n++)
      if (!comparator[n]) begin
        fail($sformatf("%s: the comparator fell a second time, after edge %0d", what, n));
        return;
      end

    for (int n = from; n <= to && fall == 0; n++)
      if (trace[n][BIT_PG] === 1'b0) fall = n;
    for (int n = fall + 1; fall != 0 && n <= to && rise == 0; n++)
      if (trace[n][BIT_PG] === 1'b1) rise = n;
    for (int n = from; n <= to; n++)
      if ((trace[n] & RECOVERY_KEPT) !== (trace[from] & RECOVERY_KEPT)) begin
        fail($sformatf("%s: the controls moved from %b to %b after edge %0d", what, trace[from] & RECOVERY_KEPT,
                       trace[n] & RECOVERY_KEPT, n));
        break;
      end

    if (length < PG_LOW_SAMPLES) begin
      if (fall != 0)
        fail($sformatf("%s: PG fell after %0d low samples of the synchronised comparator, in a run of %0d",
                       what, fall - first, length));
      expect_steady(what, BIT_BOOST, 1'b0, from, to);
    end else if (fall == 0) begin
      fail($sformatf("%s: PG did not fall in a run of %0d low samples", what, length));
    end else begin
      if (fall - first != PG_LOW_SAMPLES)
        fail($sformatf("%s: PG fell after %0d low samples of the synchronised comparator, expected %0d",
                       what, fall - first, PG_LOW_SAMPLES));
      for (int n = fall + 1; boost_end == 0; n++)
        if (n == fall + BOOST_TIMEOUT || comparator[n - 1] && comparator[n - 2]) boost_end = n;
      for (int n = boost_end + SETTLE_TICKS; pg_due == 0 && n <= to; n++)
        if (comparator[n - 1]) pg_due = n;
      expect_steady({what, ", recovery"}, BIT_BOOST, 1'b1, fall, boost_end - 1);
      expect_steady({what, ", Settle"}, BIT_BOOST, 1'b0, boost_end, to);
      expect_steady({what, ", PG during the recovery"}, BIT_PG, 1'b0, fall, pg_due - 1);
      if (rise != pg_due)
        fail($sformatf("%s: PG rose after edge %0d, the end of the recovery with the comparator high is %0d",
                       what, rise, pg_due));
    end
    $display("%s: comparator low for %0d samples", what, length);
  endtask

  // SCENARIOS
  int    pg_rise, first, window, length, longest_hold, shortest_clear;
  real   vout_at_fall, light_load;
  string state_at_fall, what;

  task automatic gate_driver_pulses(int count);
    repeat (count) begin
      for (int ns = 1; ns <= 20; ns++)
        #1 pulse = 30e-3 * (ns <= 10 ? ns : 20 - ns) / 10.0;
      #1980;
    end
  endtask

  task automatic load_drop(real amps, int ticks);
    pulse = amps;
    #(ticks * 125.0);
    pulse = 0.0;
  endtask

  task automatic shutdown_in(string state_name, logic range_at_wake, int ticks_in);
    string what = {"shutdown in ", state_name};

    $display("-- EN falls in %s", state_name);
    start(range_at_wake, 5.0, 1e-3);
    if (state_name == "TO_LIGHT" || state_name == "TO_HEAVY") begin
      wait_state(what, "ON", 60);
      repeat (4) @(posedge CLK);
      change_range(!range_at_wake);
    end
    wait_state(what, state_name, 60);
    repeat (ticks_in) @(posedge CLK);
    #40;
    state_at_fall = regulator.sequencer.state.name();
    vout_at_fall  = VOUT;
    EN = 1'b0;
    if (state_at_fall != state_name)
      fail($sformatf("%s: the sequencer was in %s when EN fell", what, state_at_fall));

    repeat (16) @(posedge CLK);
    if (vout_at_fall > 0.01 && VOUT >= vout_at_fall)
      fail($sformatf("%s: the output went from %.4f to %.4f V in 16 ticks with EN low", what,
                     vout_at_fall, VOUT));
    enable();
    check_wake({what, ", new wake-up"}, RANGE, 1'b1, pg_rise);
  endtask

  // SUPPLY FAULT
  // VIN falls to 3.0 V mid-cycle in the named state and returns to 5.0 V after 8 ticks. In the first
  // Bias after EN, SUP_OK has not been seen yet, so it resets nothing and Ramp waits for it.
  task automatic supply_fault(string state_name, logic range_at_wake, int ticks_in);
    string what = {"VIN below the lockout in ", state_name};
    real   vout_at_fault;
    logic  first_bias;

    $display("-- VIN falls below the lockout in %s", state_name);
    start(range_at_wake, 5.0, 1e-3);
    if (state_name == "TO_LIGHT" || state_name == "TO_HEAVY") begin
      wait_state(what, "ON", 60);
      repeat (4) @(posedge CLK);
      change_range(!range_at_wake);
    end
    wait_state(what, state_name, 60);
    repeat (ticks_in) @(posedge CLK);
    #40;
    if (regulator.sequencer.state.name() != state_name)
      fail($sformatf("%s: the sequencer was in %s when VIN fell", what, regulator.sequencer.state.name()));
    first_bias    = !regulator.sequencer.supervisor_seen;
    vout_at_fault = VOUT;
    VIN = 3.0;
    #5;
    if (controls !== (first_bias ? 11'b1_1_1_0_00000_0_0 : 11'b1_0_0_0_00000_0_0))
      fail($sformatf("%s: the controls are %b 5 ns after VIN fell", what, controls));
    repeat (8) @(posedge CLK);
    if (vout_at_fault > 0.01 && VOUT >= vout_at_fault)
      fail($sformatf("%s: the output went from %.4f to %.4f V in 8 ticks below the lockout", what, vout_at_fault,
                     VOUT));
    expect_steady(what, BIT_GATE_EN, 1'b0, tick - 6, tick);
    input_slot();
    VIN     = 5.0;
    en_tick = tick;
    en_time = $realtime;
    check_wake({what, ", new wake-up"}, RANGE, 1'b1, pg_rise, first_bias ? FROM_BIAS : FROM_SUPPLY);
  endtask

  initial begin
    #1 EN = 1'b0;

    // Wake-up in either range
    $display("-- wake-up, heavy, 1 mA, VIN 5.0 V");
    start(1'b1, 5.0, 1e-3);
    check_wake("heavy wake-up", 1'b1, 1'b1, pg_rise);

    $display("-- wake-up, heavy, 1 mA, VIN 3.8 V");
    start(1'b1, 3.8, 1e-3);
    check_wake("heavy wake-up at 3.8 V", 1'b1, 1'b1, pg_rise);

    $display("-- wake-up, light, 10 uA, VIN 5.0 V");
    start(1'b0, 5.0, 10e-6);
    check_wake("light wake-up", 1'b0, 1'b1, pg_rise);

    $display("-- wake-up, light, 1 mA, VIN 5.5 V");
    start(1'b0, 5.5, 1e-3);
    check_wake("light wake-up at 5.5 V", 1'b0, 1'b1, pg_rise);

    // With the bootstrap capacitor still charging (VIN 3.0 V, below the lockout) Bias runs but Ramp
    // waits for SUP_OK. When VIN passes the lockout the wake-up goes on from Ramp.
    $display("-- wake-up, heavy, 1 mA, VIN 3.0 V, then 5.0 V");
    start(1'b1, 3.0, 1e-3);
    after_edge(en_tick + 12);
    expect_steady("below the lockout", BIT_GATE_EN, 1'b0, en_tick + 1, en_tick + 12);
    expect_steady("below the lockout, Bias", BIT_BOOST, 1'b1, en_tick + 3, en_tick + 12);
    if (VOUT > 0.0) fail($sformatf("below the lockout: the output rose to %.4f V", VOUT));
    VIN     = 5.0;
    en_tick = tick;
    en_time = $realtime;
    check_wake("wake-up once VIN passes the lockout", 1'b1, 1'b1, pg_rise, FROM_BIAS);

    // An overload beyond the pass device holds the output under the comparator's threshold, so the
    // time-out ends Boost. PG waits for the output, which rises once the overload goes.
    $display("-- wake-up, heavy, into 400 mA, then 1 mA");
    start(1'b1, 5.0, 0.4);
    check_wake("time-out wake-up", 1'b1, 1'b0, pg_rise);
    if (wake_boost_end != wake_ramp + BOOST_TIMEOUT)
      fail("time-out wake-up: Boost ended before the time-out, so the case does not reach it");
    first = tick;
    load  = 1e-3;
    wait (tick >= first + 40);
    pg_rise = 0;
    for (int n = first; n <= first + 40 && pg_rise == 0; n++)
      if (trace[n][BIT_PG] === 1'b1) pg_rise = n;
    if (pg_rise == 0) begin
      fail("time-out wake-up: PG did not rise within 40 ticks of the overload's end");
    end else begin
      if (!comparator[pg_rise - 1] || comparator[pg_rise - 2])
        fail($sformatf("time-out wake-up: PG rose on edge %0d, not on the edge after the synchronised comparator",
                       pg_rise - en_tick));
      if (vout_sample[pg_rise] < VOUT_LOW || vout_sample[pg_rise] > VOUT_HIGH)
        fail($sformatf("time-out wake-up: PG rose with the output at %.4f V", vout_sample[pg_rise]));
    end
    $display("time-out wake-up: overload gone after edge %0d, PG rose on edge %0d", first, pg_rise);
    if (pg_rise != 0)
      expect_steady("time-out wake-up, no recovery before PG", BIT_BOOST, 1'b0, en_tick + wake_boost_end,
                    pg_rise);

    // Hand-overs at three loads. The load keeps the datasheet's rules: within 1 mA before RANGE
    // falls, in the light range, and for 20 ticks after RANGE rises, then up to 10 mA by ramps. The
    // output and PG are held to their limits through the hand-overs. The ramp back to 10 mA is left
    // out: after a release to 10 uA the output sits above its level with the pass gate at VIN, as
    // in the transistor circuit, and the gate's unboosted return lets the output dip by several
    // hundred mV and PG recover through Boost. It has to come back within 64 ticks.
    $display("-- hand-overs at 10 uA, 300 uA and 1 mA");
    start(1'b1, 5.0, 1e-3);
    check_wake("hand-over wake-up", 1'b1, 1'b1, pg_rise);
    ramp_load(10e-3, 16);
    for (int index = 0; index < 3; index++) begin
      light_load = index == 0 ? 10e-6 : index == 1 ? 300e-6 : 1e-3;
      what       = $sformatf("hand-over at %0.0f uA", light_load * 1e6);

      window = tick;
      ramp_load(light_load, 16);
      repeat (16) @(posedge CLK);

      change_range(1'b0);
      plan(pin_tick, 3 + 3 * STEP_TICKS + 1 + 8, ON_HEAVY, "RANGE");
      to_light(3);
      compare({what, ", to light"});
      repeat (8) @(posedge CLK);

      change_range(1'b1);
      plan(pin_tick, 3 + HEAVY_WAIT + 3 * STEP_TICKS + 4, ON_LIGHT, "RANGE");
      to_heavy(3);
      after_edge(pin_tick + RULE_TICKS);
      expect_regulated(what, window, tick);
      expect_steady(what, BIT_PG, 1'b1, window, tick);
      ramp_load(10e-3, 16);
      compare({what, ", to heavy"});
      settle({what, ", back at 10 mA"}, 64);
    end

    // RANGE during a wake-up: the wake-up finishes, then the range at the end of Settle is served
    $display("-- RANGE changes during wake-up");
    start(1'b1, 5.0, 1e-3);
    after_edge(en_tick + 7);
    RANGE = 1'b0;
    check_wake("RANGE falls in Segments", 1'b0, 1'b1, pg_rise);

    start(1'b0, 5.0, 1e-3);
    after_edge(en_tick + 3);
    RANGE = 1'b1;
    check_wake("RANGE rises in Bias", 1'b1, 1'b1, pg_rise);

    start(1'b1, 5.0, 1e-3);
    after_edge(en_tick + 6);
    RANGE = 1'b0;
    after_edge(en_tick + 9);
    RANGE = 1'b1;
    check_wake("RANGE low for three ticks in Segments", 1'b1, 1'b1, pg_rise);

    // RANGE during a hand-over: the one under way finishes, then the other starts on the next edge
    $display("-- RANGE changes during hand-overs");
    start(1'b1, 5.0, 1e-3);
    check_wake("reversal wake-up, heavy", 1'b1, 1'b1, pg_rise);
    repeat (8) @(posedge CLK);
    window = tick;
    change_range(1'b0);
    plan(pin_tick, 3 + 3 * STEP_TICKS + 2 + HEAVY_WAIT + 3 * STEP_TICKS + 5, ON_HEAVY, "RANGE");
    to_light(3);
    to_heavy(3 + 3 * STEP_TICKS + 2);
    after_edge(pin_tick + 3 + 5);
    RANGE = 1'b1;
    compare("RANGE rises during a hand-over to light");
    expect_regulated("RANGE rises during a hand-over to light", window, tick);

    start(1'b0, 5.0, 1e-3);
    check_wake("reversal wake-up, light", 1'b0, 1'b1, pg_rise);
    repeat (8) @(posedge CLK);
    window = tick;
    change_range(1'b1);
    plan(pin_tick, 3 + HEAVY_WAIT + 3 * STEP_TICKS + 1 + 3 * STEP_TICKS + 1 + 5, ON_LIGHT, "RANGE");
    to_heavy(3);
    change(3 + HEAVY_WAIT + 3 * STEP_TICKS + 1, BIT_SEG4, 1'b0);
    change(3 + HEAVY_WAIT + 4 * STEP_TICKS + 1, BIT_SEG3, 1'b0);
    change(3 + HEAVY_WAIT + 5 * STEP_TICKS + 1, BIT_SEG2, 1'b0);
    change(3 + HEAVY_WAIT + 6 * STEP_TICKS + 1, BIT_SEG1, 1'b0);
    change(3 + HEAVY_WAIT + 6 * STEP_TICKS + 2, BIT_RANGE_HI, 1'b0);
    after_edge(pin_tick + 3 + 7);
    RANGE = 1'b0;
    compare("RANGE falls during a hand-over to heavy");
    expect_regulated("RANGE falls during a hand-over to heavy", window, tick);

    // EN falls in every state of the sequencer, mid-cycle
    shutdown_in("BIAS", 1'b1, 0);
    shutdown_in("RAMP", 1'b1, 0);
    shutdown_in("SEGMENTS", 1'b1, 1);
    shutdown_in("BOOST", 1'b1, 2);
    shutdown_in("SETTLE", 1'b1, 1);
    shutdown_in("ON", 1'b1, 4);
    shutdown_in("TO_LIGHT", 1'b1, 5);
    shutdown_in("TO_HEAVY", 1'b0, 5);

    // VIN falls below the lockout in every state: SUP_OK resets the sequencer at once, the output is
    // left to the load, and a fresh wake-up follows VIN's return
    supply_fault("BIAS", 1'b1, 0);
    supply_fault("RAMP", 1'b1, 0);
    supply_fault("SEGMENTS", 1'b1, 1);
    supply_fault("BOOST", 1'b1, 2);
    supply_fault("SETTLE", 1'b1, 1);
    supply_fault("ON", 1'b1, 4);
    supply_fault("ON", 1'b0, 4);
    supply_fault("TO_LIGHT", 1'b1, 5);
    supply_fault("TO_HEAVY", 1'b0, 5);

    // A sag that stays above the lockout but puts 20 mA into dropout: PG falls after the filter and
    // the recovery runs Boost and Settle, so the gate slews back at the boosted rate when VIN returns
    $display("-- VIN sag to 3.2 V at 20 mA, heavy");
    start(1'b1, 5.0, 1e-3);
    check_wake("sag wake-up", 1'b1, 1'b1, pg_rise);
    ramp_load(20e-3, 16);
    repeat (8) @(posedge CLK);
    first = tick;
    for (int n = 1; n <= 18; n++)
      #10 VIN = 5.0 - 0.1 * n;
    #1500;
    for (int n = 1; n <= 18; n++)
      #10 VIN = 3.2 + 0.1 * n;
    check_pg_filter("sag to 3.2 V at 20 mA", first, first + 64, length);
    if (length < PG_LOW_SAMPLES)
      fail("sag to 3.2 V at 20 mA: the comparator did not stay low for the filter, so no recovery ran");
    expect_regulated("after the sag", first + 64, first + 80);
    ramp_load(1e-3, 16);

    // Every unused state code returns to Off on the next edge with every control but bias_en low,
    // and a wake-up follows from Bias
    for (int code = int'(insera_seq_states::TO_HEAVY) + 1; code < 16; code++) begin
      what = $sformatf("state code %0d", code);
      start(1'b1, 5.0, 1e-3);
      wait_state(what, "ON", 60);
      input_slot();
      force regulator.sequencer.state = insera_seq_states::state_t'(code);
      #1 release regulator.sequencer.state;
      first = tick;
      wait (tick >= first + 1);
      if (regulator.sequencer.state.name() != "OFF" || trace[first + 1] !== 11'b1_0_0_0_00000_0_0)
        fail($sformatf("%s: %s with controls %b on the next edge", what, regulator.sequencer.state.name(),
                       trace[first + 1]));
      wait (tick >= first + 40);
      if (trace[first + 2][BIT_BOOST] !== 1'b1 || trace[first + 4][BIT_GATE_EN] !== 1'b1
          || trace[first + 40][BIT_PG] !== 1'b1)
        fail($sformatf("%s: no wake-up from Off (boost %b, gate_en %b, PG %b)", what, trace[first + 2][BIT_BOOST],
                       trace[first + 4][BIT_GATE_EN], trace[first + 40][BIT_PG]));
    end

    // A segment word upset in On is rewritten from range_hi on the next edge, in either range
    for (int range_value = 1; range_value >= 0; range_value--) begin
      what = range_value ? "segment upset, heavy" : "segment upset, light";
      start(range_value[0], 5.0, 1e-3);
      check_wake({what, ", wake-up"}, range_value[0], 1'b1, pg_rise);
      input_slot();
      force regulator.sequencer.seg_en = range_value ? 5'b01010 : 5'b10110;
      #1 release regulator.sequencer.seg_en;
      first = tick;
      wait (tick >= first + 16);
      if (trace[first + 1][BIT_SEG4:BIT_SEG0] !== (range_value ? 5'b11111 : 5'b00001))
        fail($sformatf("%s: the word is %b on the next edge", what, trace[first + 1][BIT_SEG4:BIT_SEG0]));
      expect_steady(what, BIT_PG, 1'b1, first, first + 16);
    end

    // PG under gate-driver pulses and load drops, heavy range
    $display("-- PG deglitch");
    start(1'b1, 5.0, 1e-3);
    check_wake("deglitch wake-up", 1'b1, 1'b1, pg_rise);
    ramp_load(10e-3, 16);
    repeat (8) @(posedge CLK);
    first = tick;
    gate_driver_pulses(10);
    expect_steady("gate-driver pulses at 10 mA", BIT_PG, 1'b1, first, tick);
    ramp_load(1e-3, 16);
    repeat (8) @(posedge CLK);
    first = tick;
    gate_driver_pulses(10);
    expect_steady("gate-driver pulses at 1 mA", BIT_PG, 1'b1, first, tick);

    // Drops of 400 mA, beyond what the pass device delivers, hold the output under the trip for as
    // long as they last. They step by one tick so that the runs of the comparator pass 7 and 8
    // samples, one each side of the filter. A model whose runs skip either must fail here rather
    // than pass unexercised.
    shortest_clear = 0;
    longest_hold   = 0;
    for (int ticks = 2; ticks <= 14; ticks++) begin
      repeat (8) @(posedge CLK);
      first = tick;
      load_drop(0.4, ticks);
      check_pg_filter($sformatf("drop of 400 mA for %0d ticks", ticks), first, first + 64, length);
      if (length < PG_LOW_SAMPLES && length > longest_hold) longest_hold = length;
      if (length >= PG_LOW_SAMPLES && (shortest_clear == 0 || length < shortest_clear)) shortest_clear = length;
    end
    if (longest_hold != PG_LOW_SAMPLES - 1 || shortest_clear != PG_LOW_SAMPLES)
      fail($sformatf("the drops gave runs of %0d and %0d low samples around the filter, %0d and %0d are needed",
                     longest_hold, shortest_clear, PG_LOW_SAMPLES - 1, PG_LOW_SAMPLES));

    // Gate-driver pulses in the light range at 10 uA
    change_range(1'b0);
    ramp_load(10e-6, 16);
    repeat (24) @(posedge CLK);
    first = tick;
    gate_driver_pulses(10);
    expect_steady("gate-driver pulses, light range at 10 uA", BIT_PG, 1'b1, first, tick);

    power_down();
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  // A scenario that hangs must not pass: stop well past the last one.
  initial begin
    #1ms;
    $fatal(1, "insera_seq_sim_tb: the scenarios did not finish within 1 ms of simulated time");
  end

endmodule
