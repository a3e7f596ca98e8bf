// Wake-up, range hand-over, recovery and power-good sequencer of the Insera regulator, clocked at 8 MHz.
`timescale 1ns/1ps

package insera_seq_states;
  typedef enum logic [3:0] {
    OFF, BIAS, RAMP, SEGMENTS, BOOST, SETTLE, ON, TO_LIGHT, TO_HEAVY
  } state_t;
endpackage

module insera_seq
  import insera_seq_states::*;
(
  input  logic       CLK,
  input  logic       EN,
  input  logic       RANGE,     // 0 light, 1 heavy
  input  logic       PGCMP,     // output inside its window
  input  logic       SUP_OK,    // VIN, VREF and VDD18 good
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
  localparam int BOOST_TIMEOUT = 24;  // from the start of Ramp, or of Boost in a recovery
  localparam int SETTLE_TICKS  = 4;
  localparam int HEAVY_WAIT    = 2;   // range_hi to seg_en[1]
  localparam int SEGMENT_TICKS = 4;   // between segment steps of a hand-over
  localparam int PRELOAD_TAIL  = 2;
  localparam int FADE_SHIFT    = 4;   // the fading preload's duty falls by 1/16 of itself a tick
  localparam int PG_FILTER     = 8;

  state_t     state, state_next;
  logic [4:0] count;                  // ticks spent in the present state, saturating
  logic [4:0] wake_count;             // ticks since the start of Ramp or of a recovery
  logic [1:0] tail_count;
  logic       preload_hold;           // the wake-up's preload, fully on
  logic [7:0] fade_duty;              // duty of the fading preload, in 1/256
  logic [7:0] fade_phase;             // its sigma-delta accumulator
  logic [$clog2(PG_FILTER)-1:0] low_count;
  logic       regulated;              // pg has risen since the last Boost

  // BIAS ENABLE
  // The supervisor runs from bias_en, so neither SUP_OK nor the sequencer's state may clear it.
  assign bias_en = EN;

  // RESETS
  // A falling SUP_OK resets the sequencer asynchronously, as EN does, so every control drops within
  // a few ns of a supply fault instead of a tick or more later. Its release passes two flops, like
  // EN's. Before SUP_OK has first been seen high after EN the supervisor is still starting, so it
  // resets nothing and Bias runs meanwhile. Ramp waits for it instead.
  logic [1:0] supervisor_sync;
  logic       supervisor_clear_n, supervised, supervisor_seen, run_n;

  assign supervisor_clear_n = EN && SUP_OK;
  assign supervised         = supervisor_sync[1];
  assign run_n              = EN && (supervised || !supervisor_seen);

  always_ff @(posedge CLK or negedge supervisor_clear_n)
    if (!supervisor_clear_n)
      supervisor_sync <= '0;
    else
      supervisor_sync <= {supervisor_sync[0], 1'b1};

  always_ff @(posedge CLK or negedge EN)
    if (!EN)
      supervisor_seen <= 1'b0;
    else if (supervised)
      supervisor_seen <= 1'b1;

  // SYNCHRONIZERS
  // EN's own chain is cleared by EN alone, so a wake-up after a supply fault starts in Bias at once.
  // The comparator chain has a third stage so that Boost can see two high samples in a row.
  logic [1:0] enable_sync, range_sync;
  logic [2:0] comparator_sync;

  always_ff @(posedge CLK or negedge EN)
    if (!EN)
      enable_sync <= '0;
    else
      enable_sync <= {enable_sync[0], 1'b1};

  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      range_sync      <= '0;
      comparator_sync <= '0;
    end else begin
      range_sync      <= {range_sync[0], RANGE};
      comparator_sync <= {comparator_sync[1:0], PGCMP};
    end

  logic enabled, heavy_request, comparator, boost_done, waking, handing_over, regulating_next;
  logic power_lost, range_hi_next, wake_preload, preload_end, preload_hold_next, fade_cut;
  logic [7:0] fade_step;
  logic [8:0] fade_sum;

  assign enabled       = enable_sync[1];
  assign heavy_request = range_sync[1];
  assign comparator    = comparator_sync[1];
  assign boost_done    = (comparator && comparator_sync[2]) || wake_count >= BOOST_TIMEOUT - 1;
  assign waking        = state == RAMP || state == SEGMENTS || state == BOOST;
  assign handing_over  = state == TO_LIGHT || state == TO_HEAVY;

  // The output has left its window for the whole PG filter after it was once inside it.
  assign power_lost = regulated && !comparator && low_count == PG_FILTER - 1;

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
  // A loss of power good while On runs Boost and Settle again, so the gate slews back at the boosted
  // rate when a sagging VIN returns. Unused codes fall back to Off and start a fresh wake-up.
  always_comb begin
    state_next = state;
    case (state)
      OFF:      if (enabled) state_next = BIAS;
      BIAS:     if (count >= BIAS_TICKS - 1 && supervised) state_next = RAMP;
      RAMP:     state_next = SEGMENTS;
      SEGMENTS: if (all_segments && boost_done) state_next = SETTLE;
                else if (all_segments) state_next = BOOST;
      BOOST:    if (boost_done) state_next = SETTLE;
      SETTLE:   if (count >= SETTLE_TICKS - 1 && range_hi && !heavy_request) state_next = TO_LIGHT;
                else if (count >= SETTLE_TICKS - 1) state_next = ON;
      ON:       if (power_lost) state_next = BOOST;
                else if (range_hi && !heavy_request) state_next = TO_LIGHT;
                else if (!range_hi && heavy_request) state_next = TO_HEAVY;
      TO_LIGHT: if (light_segments) state_next = ON;
      TO_HEAVY: if (last_segment && segment_step) state_next = ON;
      default:  state_next = OFF;
    endcase
  end

  assign regulating_next = state_next == ON || state_next == TO_LIGHT || state_next == TO_HEAVY;

  always_comb begin
    range_hi_next = range_hi;
    if (state_next == OFF)
      range_hi_next = 1'b0;
    else if (state_next == BIAS || state_next == TO_HEAVY)
      range_hi_next = 1'b1;
    else if (state == TO_LIGHT && state_next == ON)
      range_hi_next = 1'b0;
  end

  // PRELOAD
  // The preload belongs to the wake-up alone and holds two ticks past the hand-over that ends it.
  // Hand-overs from On run without it: switching the preload in either range moves the output more
  // than the segment steps do.
  assign wake_preload = preload_hold && state != ON
                        && (state_next == SEGMENTS || state_next == BOOST || state_next == SETTLE
                            || state_next == TO_LIGHT);
  assign preload_end       = handing_over && state_next == ON && preload_hold;
  assign preload_hold_next = preload_end || state_next == RAMP || wake_preload
                             || (tail_count > 1 && state_next == ON);

  // It then fades rather than steps off. A first-order sigma-delta switches it at a duty that starts
  // at 255/256 and loses 1/16 of itself each tick (one step at least), so the 0.2 mA leaves with a
  // time constant of 16 ticks (2 us) and is gone 67 ticks after the hold ends. At 10 uA in the light
  // range the loop, whose speed falls with the pass current, follows that decay; a step lifted the
  // output by up to 50 mV, turned the pass device off and took the loop 20 us to settle. The output
  // capacitor averages the pulses: one tick of 0.2 mA is 12.5 mV on 2 nF. The fade runs only while
  // the sequencer regulates, so a recovery, which runs without the preload, or Off cuts it.
  assign fade_cut  = !regulating_next;
  assign fade_sum  = {1'b0, fade_phase} + fade_duty;
  assign fade_step = (fade_duty >> FADE_SHIFT) != 0 ? fade_duty >> FADE_SHIFT : 8'd1;

  // STATE AND CONTROLS
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      state      <= OFF;
      count      <= '0;
      wake_count <= '0;
      tail_count <= '0;
      preload_hold <= 1'b0;
      boost      <= 1'b0;
      range_hi   <= 1'b0;
      gate_en    <= 1'b0;
      seg_en     <= '0;
    end else begin
      state      <= state_next;
      count      <= state_next != state ? '0 : count == '1 ? count : count + 1'b1;
      wake_count <= !waking ? '0 : wake_count == '1 ? wake_count : wake_count + 1'b1;

      boost    <= state_next == BIAS || state_next == RAMP || state_next == SEGMENTS || state_next == BOOST;
      gate_en  <= state_next != OFF && state_next != BIAS;
      range_hi <= range_hi_next;

      // In On, Boost and Settle the word is rewritten from range_hi on every tick, so an upset heals.
      if (state_next == OFF || state_next == BIAS)
        seg_en <= '0;
      else if (state_next == RAMP)
        seg_en <= 5'b00001;
      else if (state_next == SEGMENTS || (state == TO_HEAVY && segment_step))
        seg_en <= {seg_en[3:0], 1'b1};
      else if (state_next == TO_LIGHT && (state != TO_LIGHT || segment_step))
        seg_en <= {1'b0, seg_en[4:2], 1'b1};
      else if (state_next == ON || state_next == BOOST || state_next == SETTLE)
        seg_en <= range_hi_next ? 5'b11111 : 5'b00001;

      tail_count   <= preload_end ? 2'(PRELOAD_TAIL) : tail_count != 0 ? tail_count - 1'b1 : '0;
      preload_hold <= preload_hold_next;
    end

  // PRELOAD OUTPUT
  // The held preload, or after it the fade's carry. The accumulator starts at one half, so the fade's
  // first pulse follows the hold with one tick off.
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      fade_duty  <= '0;
      fade_phase <= '0;
      preload    <= 1'b0;
    end else begin
      fade_duty  <= preload_hold ? '1 : fade_cut || fade_duty <= fade_step ? '0 : fade_duty - fade_step;
      fade_phase <= preload_hold ? 8'h80 : fade_sum[7:0];
      preload    <= preload_hold_next || (!preload_hold && !fade_cut && fade_sum[8]);
    end

  // POWER GOOD
  // pg clears only after PG_FILTER low samples in a row, so a gate-driver pulse does not reach it.
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      pg        <= 1'b0;
      low_count <= '0;
      regulated <= 1'b0;
    end else begin
      regulated <= regulating_next && (regulated || pg);
      if (!regulating_next) begin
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
    end

endmodule
