# Insera

Insera is a 3.3 V linear regulator IP for the floating high-side supply of a half-bridge gate
driver, on SKY130 with its 5 V (g5v0d10v5) devices. It runs from the bootstrap capacitor (VIN,
3.8 to 5.5 V above the switch node) and feeds the high-side driver and its 2 nF of decoupling. It
sleeps at leakage level and wakes to a regulated output in a light range (to 1 mA) or a heavy range
(to 10 mA): in 1.34 to 2.29 us at the three corners, at most 2.51 us over 30 mismatch samples at
ss_cold, and in the light range at 10 uA, 100 uA and 1 mA in 1.25 to 2.42 us over 3.8 to 5.5 V and
-40 to 125 C with typical, slow and fast transistors (the datasheet's first paragraph names the
runs).

A PMOS-input folded-cascode error amplifier drives a segmented PMOS pass device through a PMOS
source follower. The loop is compensated by indirect feedback: Cc runs from VOUT to the source of
the output-side NMOS cascode, so the right-half-plane zero of Miller compensation never appears.
The amplifier and follower currents follow the load through sense fingers on the pass segments,
and the capacitor at the amplifier output is switched with the range and returned to VIN, so the
loop keeps its margin over a thousandfold load span and the pass gate rides a fast recharge of the
bootstrap capacitor. The amplifier's reference passes a soft start, so a wake-up into a charged
output does not overshoot. A sequencer in the 1.8 V domain, clocked at 8 MHz, wakes the regulator
and hands it between the ranges.

A supervisor keeps the regulator either regulating or off through every supply event of a
bootstrap supply: a VIN lockout (3.50 V rising, 3.15 V falling), a VREF check and a VDD18 check
reset the sequencer through SUP_OK, and the VDD18 check forces every up-shifter low while VDD18 is
short. Power good has a window of 93 % to 105 % of the output, with an NMOS clamp above it: 29 to
37 mA at 3.55 V in the clamp bench, which pulls 2 nF back from 3.6 V with an ideal bias; the current
that holds the output at 3.55 V from the core's own bias is not measured. A loss of power good while
running runs the boost again. EN must stay low while VDD18 rises.

```
        1.8 V control domain                  |                  VIN domain (3.8 to 5.5 V)
 EN ----+                                     |
 RANGE -+--> insera_seq (SystemVerilog) --> insera_lsup x10 --> bias_en boost range_hi gate_en
 CLK ---+        ^    ^                       |      ^ HOLD     seg_en[4:0] preload
 PG <------------+    +------- insera_lsdn x2 <------+---- insera_sup <-- VIN VREF VDD18
                 +------------ (PG, SUP_OK)   |  insera_pgcomp <-- PGT PGH, clamp on VOUT
                                              |  insera_bias --> insera_ea --> insera_buf --> PGATE
                       VREF --> insera_ss ----+--> ea(-)            ^ CX <-- insera_cc <-- VOUT
                                              |     FB <------------ insera_div <-------- VOUT
                                              |  PGATE --> insera_pass --> VOUT (2 nF, load)
```

## Results

The error amplifier, buffer, compensation capacitor and divider are drawn in Magic and simulated
from their extracted netlists (capacitance only). The bias, soft start, pass device, comparator,
supervisor and level shifters are xschem schematics with estimated wire loads. The sequencer is
SystemVerilog, co-simulated in ngspice through d_cosim, and hardened by the kit's stock OpenROAD
flow. The figures below come from `.ci/run` on a clean clone of commit 3388745, read from its
signoff report. It ended with exit status 0 after 5894 s (98 minutes) on 8 cores: insera SIGNOFF
OPEN, with one own row open, and insera_ea, insera_buf, insera_cc and insera_div SIGNOFF PASS. The
worst of tt, ss_cold (ss, 3.8 V, -40 C) and ff_hot (ff,
5.5 V, 125 C) is given where the row applies at every corner.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| vout_light (10 uA to 1 mA, VIN 3.8 and 5.5 V) | 3.201 to 3.399 V | 3.292 to 3.299 V | reg_light, all corners |
| vout_heavy (0.5 to 10 mA, VIN 3.8 and 5.5 V) | 3.201 to 3.399 V | 3.292 to 3.299 V | reg_heavy, all corners |
| vout_light_mismatch (100 uA, 30 samples) | 3.201 to 3.399 V | 3.264 to 3.328 V | reg_light, tt, mean +-3 sigma |
| vout_heavy_mismatch (3 mA, 30 samples) | 3.201 to 3.399 V | 3.270 to 3.322 V | reg_heavy, tt, mean +-3 sigma |
| pm_light (10 uA, 100 uA, 1 mA) | at least 45 deg | 60.4 deg | loop_light, tt, 1 mA |
| pm_heavy (0.5, 3, 10 mA) | at least 45 deg | 60.9 deg | loop_heavy, tt, 10 mA |
| undershoot (0.5 to 10 mA, 100 ns) | at most 450 mV | 200 mV | load_step, ff_hot |
| wakeup (heavy, 1 mA) | at most 3.0 us | 2.29 us | wake, ss_cold |
| dropout (10 mA) | at most 350 mV | 100 mV | dropout, ss_cold |
| ignd_light (no load, output settled) | at most 40 uA | 20.2 uA | iq, tt |
| ignd_heavy (0.5 mA) | at most 150 uA | 125.1 uA | iq, tt |
| ishdn (from VIN; the VDD18 current is not included) | at most 2 uA | 0.30 uA | shdn, ff_hot |
| bias_startup | at most 1.0 us | 0.30 us | start, ss_cold |
| function_typical, function | at most 3 % | 0.19 % | func, ff_hot |
| model_wakeup (model against transistors) | at most 15 % | 7.7 % | model, tt |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | seq_sim |
| sequencer_setup, sequencer_hold (8 MHz, 5 % derate) | at least 0 ns | 102.5 ns, 0.149 ns | seq_flow, slow and fast |
| sequencer_route | 0 | 0 | seq_flow |
| line_step (stretch) | at most 60 mV | 9.7 mV | line, tt |
| psrr_100k (stretch) | at least 30 dB | 34.1 dB | psrr, ff_hot |

The design review's own rows are in `signoff/insera.toml`, and every one but the heavy
configuration's margin at light loads is met in the same run. Under mismatch at ss_cold and ff_hot
the output stays within 3.260 to 3.335 V (light) and 3.269 to 3.325 V (heavy), and the heavy
wake-up at ss_cold has a mean + 3 sigma of 2.62 us over 30 samples. In the handover bench, which
starts from a settled output and drives the controls as the sequencer does, a hand-over moves the
output by 37.2 mV or less. The model's own wake-up time is at most 2.16 us (ss_cold), and its
light-range wake-up is within 7.8 % of the transistors'. Each drawn block's own configuration ends
SIGNOFF PASS with zero DRC errors, an LVS match and its row on the block alone.

Release 2 adds the supervision. The lockout trips at 3.54 to 3.57 V rising and 3.13 to 3.15 V
falling, SUP_OK follows EN within 0.18 us, and the supervisor draws at most 2.54 uA. In the supply
events that CI runs (EN before VIN, sags to 3.0 and 3.35 V at 1 mA, a VDD18 dip, VREF ramped and
open) the output peaks at 3.373 V or less and PG is never high outside the window. A wake-up from
an output pre-charged to 2.5 or 3.0 V takes at most 2.01 us and peaks at 3.315 V or less.

Five planted faults are caught: Cc returned to the amplifier output (pm_heavy), the divider's tap
one unit off in its layout (LVS of insera_div), three boost fingers where nine are needed
(the model's wake-up time at ss_cold), a power-good filter one tick short (the sequencer bench) and
the lockout's tap multiplexer with its select lines swapped (the supervisor's rising threshold).

`signoff/pending` lists what is open, and `make test` prints it. One own row is not met: the
heavy-configuration margin at 10 uA and 100 uA (16.8 to 21.7 deg at 10 uA, three recorded attempts).
The wider grid of `make events` (doc/events.txt, run on 8f0beac) overshoots in 17 of its 54 sags:
every sag to 3.2 V, which leaves the regulator in dropout without a reset, peaks at 3.42 to 3.71 V
when VIN is recharged in 0.2 or 0.5 us, and so do five of the six light-range sags to 3.35 V. The
power-good pair's well on VIN, which keeps its tail from pushing charge into the divider on the
wake-up ramp, couples VIN into FB: PSRR at 100 kHz is 34.1 dB, where it was 41.6 dB. The
supervisor's bias core has a zero-current DC solution with its start-up spent, which the
regulation benches avoid by holding its bias node for the operating point. The bottom plate of the
heavy part of C1 still floats in the light range, and the CI time is above the 30 minutes aimed at.

## Use

The checks need ngspice 45, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts
under `$FLOW_HOME`, Python 3, GNU make and the sky130A kit under `$PDK_ROOT`, and the `signoff`
command, which is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make          # netlists, layouts, the sequencer image, and the whole circuit at tt
    make test     # unit tests, the sequencer's directed test, and signoff run on every configuration

Other targets, outside CI:

| Target | Does |
|---|---|
| `make seq_sim` | the sequencer's self-checking testbench around the model, and the reset test |
| `make seq_flow` | the stock OpenROAD flow on insera_seq into build/seq_flow |
| `make timing` | the model run behind the datasheet's timing diagram |
| `make plots` | seven benches at tt (dropout at ss_cold) and the datasheet's curves (needs matplotlib) |
| `make layout_plots` | the layout pictures (needs the klayout Python module) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.txt |
| `make wake_light_grid` | the light wake-up at 10 uA, 100 uA and 1 mA at 3.8 and 5.5 V and -40 and 125 C, at the three corners and two crossings, into doc/wake_light_grid.txt |
| `make events` | the sag bench over sags to 3.0, 3.2 and 3.35 V, recharges in 0.2, 0.5 and 10 us and both ranges, and EN before VIN with 0.2 and 0.5 us edges, at the three corners, into doc/events.txt |

The real-number model, rtl/insera_ldo_model.sv, is compiled with rtl/insera_seq.sv. The datasheet
gives its ports, its parameters and its agreement with the transistors.

## Documents

- `doc/datasheet.md`: pins, operation, characteristics, curves, layouts and the model.
- `doc/design_review.rst`: the faults that the plan's reviews found, their fixes and the rows that cover them.
- `doc/design_notes.md`: the failures met while designing, with cause and fix.
- `doc/crossings.txt`: the last `make crossings` run, misses included.
- `doc/wake_light_grid.txt`: the last `make wake_light_grid` run, misses included.
- `doc/events.txt`: the last `make events` run, misses included.
