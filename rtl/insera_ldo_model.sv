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
  // writes one for each corner).
  real T_BIAS        = 0.13e-6;   // EN to 90 % of the amplifier tail current
  real T_GATE        = 0.42e-6;   // gate release to the start of the boosted ramp
  real SR_BOOST      = 4.8e6;     // V/s, output slew with the boosted tail
  real SR_NORMAL     = 13.8e6;    // V/s, the same from On, heavy range
  real TAU_HEAVY     = 97e-9;     // loop time constant, heavy range at 1 mA
  real TAU_HEAVY_10M = 68e-9;     // the same at 10 mA, with the load-tracking bias
  real TAU_LIGHT     = 0.48e-6;   // loop time constant, light range at 100 uA
  real R_HEAVY       = 9.0;       // on-resistance in dropout, every segment, 10 mA
  real R_LIGHT       = 100.4;     // the same with seg0 in the light range, 1 mA
  real VREG_LIGHT    = 3.293;     // output extrapolated to no load, light range
  real RLOAD_LIGHT   = -3.75;     // V/A, load regulation, light range
  real VREG_HEAVY    = 3.297;     // output extrapolated to no load, heavy range
  real RLOAD_HEAVY   = 0.115;     // V/A, load regulation, heavy range
  real HANDOVER_DROP = 25.6e-3;   // output step when a segment leaves
  real HANDOVER_RISE = 25.2e-3;   // output step when a segment joins
  real PG_FALL       = 0.927;     // comparator thresholds, fraction of VREG_HEAVY
  real PG_RISE       = 0.956;
  real T_CMP         = 0.37e-6;   // comparator delay
  real C_LOAD        = 2e-9;      // output capacitor
  real I_PRELOAD     = 0.2e-3;
  real R_DIVIDER     = 1.2e6;     // feedback divider, connected while the bias is enabled
  real R_SHUTDOWN    = 100e3;     // output pull-down in shutdown

  localparam realtime STEP = 2ns;
  localparam real     DT   = 2e-9;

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
      "T_BIAS":        T_BIAS        = value;
      "T_GATE":        T_GATE        = value;
      "SR_BOOST":      SR_BOOST      = value;
      "SR_NORMAL":     SR_NORMAL     = value;
      "TAU_HEAVY":     TAU_HEAVY     = value;
      "TAU_HEAVY_10M": TAU_HEAVY_10M = value;
      "TAU_LIGHT":     TAU_LIGHT     = value;
      "R_HEAVY":       R_HEAVY       = value;
      "R_LIGHT":       R_LIGHT       = value;
      "VREG_LIGHT":    VREG_LIGHT    = value;
      "RLOAD_LIGHT":   RLOAD_LIGHT   = value;
      "VREG_HEAVY":    VREG_HEAVY    = value;
      "RLOAD_HEAVY":   RLOAD_HEAVY   = value;
      "HANDOVER_DROP": HANDOVER_DROP = value;
      "HANDOVER_RISE": HANDOVER_RISE = value;
      "PG_FALL":       PG_FALL       = value;
      "PG_RISE":       PG_RISE       = value;
      "T_CMP":         T_CMP         = value;
      "C_LOAD":        C_LOAD        = value;
      "I_PRELOAD":     I_PRELOAD     = value;
      "R_DIVIDER":     R_DIVIDER     = value;
      "R_SHUTDOWN":    R_SHUTDOWN    = value;
      default:         $fatal(1, "insera_ldo_model: unknown parameter %0s", name);
    endcase
  endtask

  // SEQUENCER
  logic       bias_en, boost, range_hi, gate_en, preload, pgcmp;
  logic [4:0] seg_en;

  insera_seq sequencer (
    .CLK, .EN, .RANGE, .PGCMP(pgcmp),
    .bias_en, .boost, .range_hi, .gate_en, .seg_en, .preload, .pg(PG)
  );

  // ANALOG CORE
  real v_out = 0.0;          // output capacitor voltage
  real i_loop = 0.0;         // pass current the loop has settled to
  real i_pass = 0.0;
  real i_drawn, g_on, v_target, tau, slew, dv_loop, decades;
  real t_bias_on = 0.0;      // time since bias_en rose
  real t_released = 0.0;     // time since the gate was released with the bias up
  real t_cmp = 0.0;          // time the comparator input has disagreed with its output
  logic       bias_ready, driving, above;
  logic [4:0] seg_last = '0;
  int         seg_change;

  function automatic int width(logic [4:0] segments);
    return segments[0] + segments[1] + 2 * segments[2] + 4 * segments[3] + 8 * segments[4];
  endfunction

  assign VOUT = v_out;

  always #(STEP) begin
    // Bias and gate release
    t_bias_on  = bias_en ? t_bias_on + DT : 0.0;
    bias_ready = t_bias_on >= T_BIAS;
    t_released = gate_en && bias_ready ? t_released + DT : 0.0;
    driving    = t_released >= T_GATE;

    // Pass device: in the heavy range the conductance scales with the enabled width, of 16 units
    g_on = range_hi ? width(seg_en) / (16.0 * R_HEAVY) : seg_en[0] / R_LIGHT;

    // Load regulation
    v_target = range_hi ? VREG_HEAVY - RLOAD_HEAVY * ILOAD : VREG_LIGHT - RLOAD_LIGHT * ILOAD;

    // Output loads
    i_drawn = ILOAD + (preload ? I_PRELOAD : 0.0)
              + (bias_en ? v_out / R_DIVIDER : v_out / R_SHUTDOWN);

    // Range hand-over: each segment step from On moves the output before the loop corrects it.
    // Segments that join during the boosted wake-up ramp are part of the slew.
    seg_change = width(seg_en) - width(seg_last);
    if (driving && !boost && seg_change < 0) v_out = v_out - HANDOVER_DROP;
    if (driving && !boost && seg_change > 0) v_out = v_out + HANDOVER_RISE;
    seg_last = seg_en;

    // Loop: first order with the slew of Cc, the pass current bounded by dropout. In the heavy
    // range the time constant follows the pass current, log-linear between 1 and 10 mA.
    decades = $log10((i_pass < 1e-3 ? 1e-3 : i_pass > 10e-3 ? 10e-3 : i_pass) / 1e-3);
    tau     = range_hi ? TAU_HEAVY * (TAU_HEAVY_10M / TAU_HEAVY) ** decades : TAU_LIGHT;
    slew    = boost ? SR_BOOST : SR_NORMAL;
    if (driving) begin
      // The released gate has already overshot the load's current when the loop takes over
      if (i_loop == 0.0) i_loop = i_drawn;
      i_loop  = i_loop + (i_drawn - i_loop) * DT / tau;
      dv_loop = (v_target - v_out) / tau;
      if (dv_loop > slew) dv_loop = slew;
      i_pass  = i_loop + C_LOAD * dv_loop;
    end else begin
      i_loop = 0.0;
      i_pass = 0.0;
    end
    // Dropout: the gate at its floor, and the loop current held there as the amplifier saturates
    if (i_pass > g_on * (VIN - v_out)) i_pass = g_on * (VIN - v_out);
    if (i_pass < 0.0) i_pass = 0.0;
    if (i_loop > i_pass) i_loop = i_pass;

    v_out = v_out + (i_pass - i_drawn) * DT / C_LOAD;
    if (v_out < 0.0) v_out = 0.0;

    // Power-good comparator with hysteresis, held low while its bias starts
    above = pgcmp ? v_out > PG_FALL * VREG_HEAVY : v_out > PG_RISE * VREG_HEAVY;
    t_cmp = above != pgcmp ? t_cmp + DT : 0.0;
    if (!bias_ready) pgcmp = 1'b0;
    else if (t_cmp >= T_CMP) pgcmp = above;
  end

  initial pgcmp = 1'b0;

endmodule
