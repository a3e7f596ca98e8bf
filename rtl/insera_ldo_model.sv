// Real-number model of the Insera regulator with its sequencer, for chip-level simulation.
`timescale 1ns/1ps

module insera_ldo_model (
  input  logic CLK,
  input  logic EN,
  input  logic RANGE,
  input  real  VIN,     // V
  input  real  ILOAD,   // A, drawn from VOUT
  output real  VOUT,    // V
  output logic PG
);

  // PARAMETERS
  // Typical values, from the model bench's block runs at tt. A file named by +insera_params=FILE,
  // with one "NAME value" line for each parameter in SI units, replaces them (the model bench
  // writes one for each corner). The upper threshold with its clamp, the supervisor and the soft
  // start hold their design values here; the bench sets them from their own block runs.
  real T_BIAS           = 0.13e-6;   // EN to 90 % of the amplifier tail current
  real I_TAIL_LIGHT     = 0.379e-6;  // amplifier tail, no sensed load
  real I_TAIL_HEAVY     = 1.89e-6;
  real I_TAIL_LBOOST    = 8.97e-6;   // light range with boost
  real I_TAIL_BOOST     = 10.5e-6;
  real TRACK_TAIL       = 0.257;     // tail per ampere of sense current
  real TRACK_TAIL_BOOST = 42e-6;     // the same with boost, where the tracking is cut
  real I_SINK_LIGHT     = 0.565e-6;  // each folding sink of the amplifier, no sensed load
  real I_SINK_HEAVY     = 4.33e-6;
  real I_SINK_LBOOST    = 6.08e-6;
  real I_SINK_BOOST     = 9.83e-6;
  real TRACK_SINK       = 0.580;     // each sink per ampere of sense current
  real SAT_TAIL         = 1.080;     // saturated amplifier output over the tail, where the tail limits
  real SAT_SINK         = 0.895;     // the same over a sink, where the sinks limit
  real I_FOL_LIGHT      = 0.469e-6;  // follower bias, no sensed load
  real I_FOL_HEAVY      = 15.2e-6;
  real I_FOL_LBOOST     = 15.7e-6;
  real I_FOL_BOOST      = 30.4e-6;
  real TRACK_FOL        = 1.29;
  real SENSE_RATIO      = 9.44e-3;   // sense current over pass current
  real V_LIN            = 0.109;     // V at FB, saturated current x tanh(error / V_LIN) is the output
  real T_HOLD           = 0.223e-6;  // gate release to the amplifier output leaving VIN
  real T_SOFT           = 0.2e-6;    // time constant of the reference's soft start
  real C1_HEAVY         = 1.24e-12;  // amplifier output node
  real C1_LIGHT         = 0.314e-12; // the same with the heavy part's bottom plate floating
  real V_PLATE          = 0.527;     // floating plate above VIN where its switch's drain junction conducts
  real C_CC             = 2.10e-12;  // Cc, output to the amplifier's folding node
  real V_TOP            = 0.101;     // closest the released amplifier output comes to VIN
  real V_SHIFT          = 0.891;     // follower, pass gate above the amplifier output
  real C_GATE           = 1.22e-15;  // F/um of enabled pass width
  real V_GATE_MIN       = 1.62;      // lowest pass gate, in dropout
  real R_HEAVY          = 9.00;      // on-resistance in dropout, every segment, 10 mA
  real R_LIGHT          = 100.4;     // the same with seg0 in the light range, 1 mA
  real VREG_LIGHT       = 3.293;     // output extrapolated to no load, light range
  real RLOAD_LIGHT      = -3.75;     // V/A, load regulation, light range
  real VREG_HEAVY       = 3.297;     // output extrapolated to no load, heavy range
  real RLOAD_HEAVY      = 0.115;     // V/A, load regulation, heavy range
  real PG_FALL          = 0.927;     // window comparator, fractions of VREG_HEAVY
  real PG_RISE          = 0.956;
  real PG_HIGH          = 1.05;      // upper threshold, rising
  real PG_HIGH_FALL     = 1.04;      // upper threshold, falling back into the window
  real T_CMP            = 0.374e-6;  // comparator delay
  real I_CLAMP          = 30e-3;     // output clamp, full pull-down
  real V_CLAMP          = 20e-3;     // output above the upper threshold for the full pull-down
  real V_LOCK_RISE      = 3.50;      // VIN lockout of the supervisor
  real V_LOCK_FALL      = 3.15;
  real T_SUP            = 0.3e-6;    // bias_en to SUP_OK with VIN above the lockout
  real C_LOAD           = 2e-9;      // output capacitor
  real R_PRELOAD        = 16.2e3;
  real R_DIVIDER        = 1.2e6;     // feedback divider, connected while the bias is enabled
  real R_SHUTDOWN       = 2e3;       // output pull-down while the gate is tied off
  real PASS_I [0:20]    = '{0.0, 2.58e-14, 8.27e-13, 2.17e-11, 5.46e-10, 1.18e-8, 1.87e-7, 1.52e-6,
                            5.09e-6, 1.05e-5, 1.71e-5, 2.48e-5, 3.33e-5, 4.25e-5, 5.23e-5, 6.25e-5,
                            7.30e-5, 8.39e-5, 9.49e-5, 1.06e-4, 1.17e-4};   // A/um, gate drive 0 to 3 V

  localparam real     PASS_STEP = 0.15;    // V of gate drive between table entries
  localparam real     FEEDBACK  = 40.0 / 110.0;
  localparam realtime STEP      = 1ns;
  localparam real     DT        = 1e-9;

  // Names are read into a vector, since Icarus's $fscanf does not fill a string variable.
  initial begin : load_parameters
    reg [8*256-1:0] path;
    reg [8*16-1:0] name;
    real           value;
    int            file, fields, count;

    if ($value$plusargs("insera_params=%s", path)) begin
      file  = $fopen(path, "r");
      count = 0;
      if (file == 0) $fatal(1, "insera_ldo_model: cannot open %0s", path);
      while (!$feof(file)) begin
        fields = $fscanf(file, "%s %f\n", name, value);
        if (fields == 2) begin
          set_parameter(name, value);
          count++;
        end else if (fields > 0) $fatal(1, "insera_ldo_model: unreadable line in %0s", path);
      end
      $fclose(file);
      $display("insera_ldo_model: %0d parameters from %0s", count, path);
    end
  end

  task automatic set_parameter(input reg [8*16-1:0] name, input real value);
    case (name)
      "T_BIAS":           T_BIAS           = value;
      "I_TAIL_LIGHT":     I_TAIL_LIGHT     = value;
      "I_TAIL_HEAVY":     I_TAIL_HEAVY     = value;
      "I_TAIL_LBOOST":    I_TAIL_LBOOST    = value;
      "I_TAIL_BOOST":     I_TAIL_BOOST     = value;
      "TRACK_TAIL":       TRACK_TAIL       = value;
      "TRACK_TAIL_BOOST": TRACK_TAIL_BOOST = value;
      "I_FOL_LIGHT":      I_FOL_LIGHT      = value;
      "I_FOL_HEAVY":      I_FOL_HEAVY      = value;
      "I_FOL_LBOOST":     I_FOL_LBOOST     = value;
      "I_FOL_BOOST":      I_FOL_BOOST      = value;
      "TRACK_FOL":        TRACK_FOL        = value;
      "I_SINK_LIGHT":     I_SINK_LIGHT     = value;
      "I_SINK_HEAVY":     I_SINK_HEAVY     = value;
      "I_SINK_LBOOST":    I_SINK_LBOOST    = value;
      "I_SINK_BOOST":     I_SINK_BOOST     = value;
      "TRACK_SINK":       TRACK_SINK       = value;
      "SAT_TAIL":         SAT_TAIL         = value;
      "SAT_SINK":         SAT_SINK         = value;
      "SENSE_RATIO":      SENSE_RATIO      = value;
      "V_LIN":            V_LIN            = value;
      "T_HOLD":           T_HOLD           = value;
      "T_SOFT":           T_SOFT           = value;
      "C1_HEAVY":         C1_HEAVY         = value;
      "C1_LIGHT":         C1_LIGHT         = value;
      "V_PLATE":          V_PLATE          = value;
      "C_CC":             C_CC             = value;
      "V_TOP":            V_TOP            = value;
      "V_SHIFT":          V_SHIFT          = value;
      "C_GATE":           C_GATE           = value;
      "V_GATE_MIN":       V_GATE_MIN       = value;
      "R_HEAVY":          R_HEAVY          = value;
      "R_LIGHT":          R_LIGHT          = value;
      "VREG_LIGHT":       VREG_LIGHT       = value;
      "RLOAD_LIGHT":      RLOAD_LIGHT      = value;
      "VREG_HEAVY":       VREG_HEAVY       = value;
      "RLOAD_HEAVY":      RLOAD_HEAVY      = value;
      "PG_FALL":          PG_FALL          = value;
      "PG_RISE":          PG_RISE          = value;
      "PG_HIGH":          PG_HIGH          = value;
      "PG_HIGH_FALL":     PG_HIGH_FALL     = value;
      "T_CMP":            T_CMP            = value;
      "I_CLAMP":          I_CLAMP          = value;
      "V_CLAMP":          V_CLAMP          = value;
      "V_LOCK_RISE":      V_LOCK_RISE      = value;
      "V_LOCK_FALL":      V_LOCK_FALL      = value;
      "T_SUP":            T_SUP            = value;
      "C_LOAD":           C_LOAD           = value;
      "R_PRELOAD":        R_PRELOAD        = value;
      "R_DIVIDER":        R_DIVIDER        = value;
      "R_SHUTDOWN":       R_SHUTDOWN       = value;
      "PASS_I_0":         PASS_I[0]        = value;
      "PASS_I_1":         PASS_I[1]        = value;
      "PASS_I_2":         PASS_I[2]        = value;
      "PASS_I_3":         PASS_I[3]        = value;
      "PASS_I_4":         PASS_I[4]        = value;
      "PASS_I_5":         PASS_I[5]        = value;
      "PASS_I_6":         PASS_I[6]        = value;
      "PASS_I_7":         PASS_I[7]        = value;
      "PASS_I_8":         PASS_I[8]        = value;
      "PASS_I_9":         PASS_I[9]        = value;
      "PASS_I_10":        PASS_I[10]       = value;
      "PASS_I_11":        PASS_I[11]       = value;
      "PASS_I_12":        PASS_I[12]       = value;
      "PASS_I_13":        PASS_I[13]       = value;
      "PASS_I_14":        PASS_I[14]       = value;
      "PASS_I_15":        PASS_I[15]       = value;
      "PASS_I_16":        PASS_I[16]       = value;
      "PASS_I_17":        PASS_I[17]       = value;
      "PASS_I_18":        PASS_I[18]       = value;
      "PASS_I_19":        PASS_I[19]       = value;
      "PASS_I_20":        PASS_I[20]       = value;
      default:            $fatal(1, "insera_ldo_model: unknown parameter %0s", name);
    endcase
  endtask

  // SUPERVISOR
  // VIN lockout with hysteresis, valid T_SUP after the supervisor's enable.
  logic sup_ok, vin_good = 1'b0;
  real  t_supervised = 0.0;

  // SEQUENCER
  logic       bias_en, boost, range_hi, gate_en, preload, pgcmp;
  logic [4:0] seg_en;

  insera_seq sequencer (
    .CLK, .EN, .RANGE, .PGCMP(pgcmp), .SUP_OK(sup_ok),
    .bias_en, .boost, .range_hi, .gate_en, .seg_en, .preload, .pg(PG)
  );

  // ANALOG CORE
  // The amplifier sinks its saturated current x tanh(FB error / V_LIN) from its output node C1,
  // whose fall below VIN is the gate drive, and Cc feeds the output's slew back into that node. The
  // saturated current is the tail's or, where the folding sinks carry less, theirs, and the sinks
  // grow with the sensed load. The follower sets the pass gate V_SHIFT above the amplifier output,
  // pulls it down at once, and lets it up only at its bias current over the gate capacitance. The
  // pass current follows the table for the enabled width, bounded in dropout by the on-resistance.
  // A soft start, where there is one, raises the reference from VSS once the gate is released.
  // In the light range the bottom plate of C1's heavy part floats from VIN and follows the amplifier
  // output, so C1 is the light value until the plate reaches V_PLATE above VIN. The junction then
  // holds it there and the whole heavy C1 counts. The hand-over to heavy returns the plate to VIN,
  // which kicks the amplifier output by the heavy part's share of the plate's step.
  real v_out = 0.0;          // output capacitor voltage
  real v_last = 0.0;         // output one step earlier
  real drive_ea = 0.0;       // VIN minus the amplifier output
  real drive = 0.0;          // VIN minus the pass gate
  real plate = 0.0;          // VIN minus the floating bottom plate of C1
  real i_pass = 0.0;
  real i_drawn, i_clamp, i_tail, i_sink, i_follower, i_amp, i_sense, saturated, g_on, v_target;
  real charge, plate_room, drive_last, c_gate, width_um, drive_follow, drive_floor, reference_share;
  real t_bias_on = 0.0;      // time since bias_en rose
  real t_released = 0.0;     // time since the gate was released with the bias up
  real t_low = 0.0;          // time the lower comparator's input has disagreed with its output
  real t_high = 0.0;         // the same for the upper comparator
  logic bias_ready, above_low, below_high;
  logic low_ok = 1'b0, high_ok = 1'b0;

  function automatic real segment_width(logic [4:0] segments);
    return 125.0 * (segments[0] + segments[1] + 2 * segments[2] + 4 * segments[3] + 8 * segments[4]);
  endfunction

  // Pass current per um, log-linear between table entries
  function automatic real pass_current(real gate_drive);
    real position, low, high;
    int  index;

    if (gate_drive <= 0.0) return 0.0;
    position = gate_drive / PASS_STEP;
    index    = position >= 19.0 ? 19 : int'($floor(position));
    low      = PASS_I[index] > 1e-18 ? PASS_I[index] : 1e-18;
    high     = PASS_I[index + 1] > 1e-18 ? PASS_I[index + 1] : 1e-18;
    return low * $pow(high / low, position - index);
  endfunction

  function automatic real positive(real value);
    return value > 0.0 ? value : 0.0;
  endfunction

  assign VOUT = v_out;

  always #(STEP) begin
    // Supervisor
    vin_good     = vin_good ? VIN > V_LOCK_FALL : VIN > V_LOCK_RISE;
    t_supervised = bias_en ? t_supervised + DT : 0.0;
    sup_ok       = vin_good && t_supervised >= T_SUP;

    // Bias, with the tail, the sinks and the follower following the sensed pass current
    t_bias_on  = bias_en ? t_bias_on + DT : 0.0;
    bias_ready = t_bias_on >= T_BIAS;
    t_released = gate_en && bias_ready ? t_released + DT : 0.0;
    i_sense    = SENSE_RATIO * i_pass;
    if (!bias_ready) begin
      i_tail     = 0.0;
      i_sink     = 0.0;
      i_follower = 0.0;
    end else if (boost) begin
      i_tail     = (range_hi ? I_TAIL_BOOST : I_TAIL_LBOOST) + TRACK_TAIL_BOOST * i_sense;
      i_sink     = (range_hi ? I_SINK_BOOST : I_SINK_LBOOST) + TRACK_SINK * i_sense;
      i_follower = (range_hi ? I_FOL_BOOST : I_FOL_LBOOST) + TRACK_FOL * i_sense;
    end else begin
      i_tail     = (range_hi ? I_TAIL_HEAVY : I_TAIL_LIGHT) + TRACK_TAIL * i_sense;
      i_sink     = (range_hi ? I_SINK_HEAVY : I_SINK_LIGHT) + TRACK_SINK * i_sense;
      i_follower = (range_hi ? I_FOL_HEAVY : I_FOL_LIGHT) + TRACK_FOL * i_sense;
    end
    saturated = SAT_TAIL * i_tail < SAT_SINK * i_sink ? SAT_TAIL * i_tail : SAT_SINK * i_sink;
    width_um  = segment_width(seg_en);
    c_gate    = C_GATE * (width_um > 0.0 ? width_um : 125.0);

    // Load regulation sets the level the loop settles to, and the soft start its rise
    reference_share = T_SOFT > 0.0 ? 1.0 - $exp(-t_released / T_SOFT) : 1.0;
    v_target = reference_share * (range_hi ? VREG_HEAVY - RLOAD_HEAVY * ILOAD : VREG_LIGHT - RLOAD_LIGHT * ILOAD);

    // Amplifier output and pass gate. The amplifier output is held at VIN until T_HOLD after the
    // release, and the gate is tied off until then.
    if (t_released > T_HOLD) begin
      i_amp       = saturated * $tanh(FEEDBACK * (v_target - v_out) / V_LIN);
      charge      = i_amp * DT - C_CC * (v_out - v_last);
      plate_room  = -V_PLATE - plate;
      drive_last  = drive_ea;
      if (range_hi) drive_ea = drive_ea - (1.0 - C1_LIGHT / C1_HEAVY) * plate + charge / C1_HEAVY;
      else if (charge / C1_LIGHT >= plate_room) drive_ea = drive_ea + charge / C1_LIGHT;
      else drive_ea = drive_ea + plate_room + (charge - plate_room * C1_LIGHT) / C1_HEAVY;
      drive_floor = VIN - V_GATE_MIN;
      if (drive_ea < V_TOP) drive_ea = V_TOP;
      if (drive_ea > drive_floor + V_SHIFT) drive_ea = drive_floor + V_SHIFT;
      if (range_hi) plate = 0.0;
      else if (plate + drive_ea - drive_last > -V_PLATE) plate = plate + drive_ea - drive_last;
      else plate = -V_PLATE;
      drive_follow = positive(drive_ea - V_SHIFT);
      if (drive_follow >= drive) drive = drive_follow;
      else if (drive - drive_follow > i_follower * DT / c_gate) drive = drive - i_follower * DT / c_gate;
      else drive = drive_follow;
    end else begin
      drive_ea = 0.0;
      drive    = 0.0;
      plate    = 0.0;
    end

    // Pass device, bounded by dropout
    g_on   = range_hi ? width_um / (2000.0 * R_HEAVY) : seg_en[0] / R_LIGHT;
    i_pass = width_um * pass_current(drive);
    if (i_pass > g_on * (VIN - v_out)) i_pass = g_on * (VIN - v_out);
    if (i_pass < 0.0) i_pass = 0.0;

    // Output loads and the clamp above the upper threshold
    i_clamp = bias_ready ? I_CLAMP * (v_out - PG_HIGH * VREG_HEAVY) / V_CLAMP : 0.0;
    if (i_clamp < 0.0) i_clamp = 0.0;
    if (i_clamp > I_CLAMP) i_clamp = I_CLAMP;
    i_drawn = ILOAD + i_clamp + (preload ? v_out / R_PRELOAD : 0.0) + (bias_en ? v_out / R_DIVIDER : 0.0)
              + (gate_en ? 0.0 : v_out / R_SHUTDOWN);

    v_last = v_out;
    v_out  = v_out + (i_pass - i_drawn) * DT / C_LOAD;
    if (v_out < 0.0) v_out = 0.0;

    // Window comparator: each threshold with its hysteresis and delay, held low while the bias starts
    above_low  = low_ok ? v_out > PG_FALL * VREG_HEAVY : v_out > PG_RISE * VREG_HEAVY;
    below_high = high_ok ? v_out < PG_HIGH * VREG_HEAVY : v_out < PG_HIGH_FALL * VREG_HEAVY;
    t_low      = above_low != low_ok ? t_low + DT : 0.0;
    t_high     = below_high != high_ok ? t_high + DT : 0.0;
    if (!bias_ready) begin
      low_ok  = 1'b0;
      high_ok = 1'b0;
    end else begin
      if (t_low >= T_CMP) low_ok = above_low;
      if (t_high >= T_CMP) high_ok = below_high;
    end
    pgcmp = low_ok && high_ok;
  end

  initial pgcmp = 1'b0;

endmodule
