// Wake-up, range hand-over and power-good sequencer of the Insera regulator, clocked at 8 MHz.
`timescale 1ns/1ps

module insera_seq (
  input  logic       CLK,
  input  logic       EN,
  input  logic       RANGE,     // 0 light, 1 heavy
  input  logic       PGCMP,
  output logic       bias_en,
  output logic       boost,
  output logic       range_hi,
  output logic       gate_en,
  output logic [4:0] seg_en,
  output logic       preload,
  output logic       pg
);

  // TIMING IN TICKS
  localparam int BIAS_TICKS    = 2;   // after the synchronizer, so Ramp starts on the 5th edge after EN
  localparam int BOOST_TIMEOUT = 24;  // from the start of Ramp
  localparam int SETTLE_TICKS  = 4;
  localparam int HEAVY_WAIT    = 2;   // range_hi to seg_en[1]
  localparam int SEGMENT_TICKS = 4;   // between segment steps of a hand-over
  localparam int PRELOAD_TAIL  = 2;
  localparam int PG_FILTER     = 8;

  typedef enum logic [3:0] {
    OFF, BIAS, RAMP, SEGMENTS, BOOST, SETTLE, ON, TO_LIGHT, TO_HEAVY
  } state_t;

  state_t     state, state_next;
  logic [4:0] count;                  // ticks spent in the present state
  logic [4:0] wake_count;             // ticks since the start of Ramp
  logic [1:0] tail_count;
  logic [$clog2(PG_FILTER)-1:0] low_count;

  // BIAS ENABLE
  assign bias_en = EN;

  // SYNCHRONIZERS
  // The comparator chain has a third stage so that Boost can see two high samples in a row.
  logic [1:0] enable_sync, range_sync;
  logic [2:0] comparator_sync;

  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      enable_sync     <= '0;
      range_sync      <= '0;
      comparator_sync <= '0;
    end else begin
      enable_sync     <= {enable_sync[0], 1'b1};
      range_sync      <= {range_sync[0], RANGE};
      comparator_sync <= {comparator_sync[1:0], PGCMP};
    end

  logic enabled, heavy_request, comparator, boost_done, waking, handing_over, regulating_next;

  assign enabled       = enable_sync[1];
  assign heavy_request = range_sync[1];
  assign comparator    = comparator_sync[1];
  assign boost_done    = (comparator && comparator_sync[2]) || wake_count == BOOST_TIMEOUT - 1;
  assign waking        = state == RAMP || state == SEGMENTS || state == BOOST;
  assign handing_over  = state == TO_LIGHT || state == TO_HEAVY;

  // A hand-over to heavy ends on the edge that raises seg_en[4], so it looks at seg_en[3].
  logic all_segments, last_segment, light_segments, segment_step;

  assign all_segments   = seg_en[4];
  assign last_segment   = seg_en[3];
  assign light_segments = !seg_en[1];

  // A hand-over moves one segment every SEGMENT_TICKS, so the loop can walk the pass gate to the new
  // width before the next step. A whole segment at once moves the output by more than the gate can slew.
  assign segment_step = state == TO_HEAVY
                        ? count >= HEAVY_WAIT - 1 && (count - (HEAVY_WAIT - 1)) % SEGMENT_TICKS == 0
                        : count % SEGMENT_TICKS == SEGMENT_TICKS - 1;

  // NEXT STATE
  always_comb begin
    state_next = state;
    case (state)
      OFF:      if (enabled) state_next = BIAS;
      BIAS:     if (count == BIAS_TICKS - 1) state_next = RAMP;
      RAMP:     state_next = SEGMENTS;
      SEGMENTS: if (all_segments && boost_done) state_next = SETTLE;
                else if (all_segments) state_next = BOOST;
      BOOST:    if (boost_done) state_next = SETTLE;
      SETTLE:   if (count == SETTLE_TICKS - 1 && heavy_request) state_next = ON;
                else if (count == SETTLE_TICKS - 1) state_next = TO_LIGHT;
      ON:       if (range_hi && !heavy_request) state_next = TO_LIGHT;
                else if (!range_hi && heavy_request) state_next = TO_HEAVY;
      TO_LIGHT: if (light_segments) state_next = ON;
      TO_HEAVY: if (last_segment && segment_step) state_next = ON;
      default:  state_next = OFF;
    endcase
  end

  assign regulating_next = state_next == ON || state_next == TO_LIGHT || state_next == TO_HEAVY;

  // STATE AND CONTROLS
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      state      <= OFF;
      count      <= '0;
      wake_count <= '0;
      tail_count <= '0;
      boost      <= 1'b0;
      range_hi   <= 1'b0;
      gate_en    <= 1'b0;
      seg_en     <= '0;
      preload    <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= state_next == state ? count + 1'b1 : '0;
      wake_count <= waking ? wake_count + 1'b1 : '0;

      boost   <= state_next == BIAS || state_next == RAMP || state_next == SEGMENTS || state_next == BOOST;
      gate_en <= state_next != OFF && state_next != BIAS;

      if (state_next == BIAS || state_next == TO_HEAVY)
        range_hi <= 1'b1;
      else if (state == TO_LIGHT && state_next == ON)
        range_hi <= 1'b0;

      if (state_next == RAMP)
        seg_en <= 5'b00001;
      else if (state_next == SEGMENTS || (state == TO_HEAVY && segment_step))
        seg_en <= {seg_en[3:0], 1'b1};
      else if (state_next == TO_LIGHT && (state != TO_LIGHT || segment_step))
        seg_en <= {1'b0, seg_en[4:2], 1'b1};

      // Preload covers the wake-up and holds two ticks past the hand-over that ends it. Hand-overs
      // from On run without it: switching the preload in either range moves the output more than the
      // segment steps do.
      if (handing_over && state_next == ON && preload) begin
        tail_count <= 2'(PRELOAD_TAIL);
        preload    <= 1'b1;
      end else begin
        tail_count <= tail_count != 0 ? tail_count - 1'b1 : '0;
        preload    <= state_next == RAMP || state_next == SEGMENTS || state_next == BOOST
                      || state_next == SETTLE
                      || (state_next == TO_LIGHT && preload) || tail_count > 1;
      end
    end

  // POWER GOOD
  // pg clears only after PG_FILTER low samples in a row, so a gate-driver pulse does not reach it.
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      pg        <= 1'b0;
      low_count <= '0;
    end else if (!regulating_next) begin
      pg        <= 1'b0;
      low_count <= '0;
    end else if (comparator) begin
      pg        <= 1'b1;
      low_count <= '0;
    end else if (low_count == PG_FILTER - 1) begin
      pg        <= 1'b0;
    end else begin
      low_count <= low_count + 1'b1;
    end

endmodule
