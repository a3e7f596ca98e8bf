# Insera datasheet

Insera is a 3.3 V linear regulator for the floating high-side supply of a half-bridge gate driver.
It runs from the bootstrap capacitor, between VIN and the switch node VSS, and supplies the
high-side driver and its 2 nF of decoupling. In shutdown it draws leakage only and holds its
output at VSS. When EN rises it reaches a regulated output (within 2 %) in 1.37 to 2.29 us in either
load range at the three corners, with a mean + 3 sigma of 2.62 us over 30 mismatch samples of the
heavy range at ss_cold, the slowest 2.51 us (both from the clean-clone CI run of 3388745), and in the light
range at 10 uA, 100 uA and 1 mA in 1.25 to 2.42 us over 3.8 and 5.5 V, -40 and 125 C, at the three
corners and the crossings ss_rc_low and ff_rc_high (make wake_light_grid on 3388745, 60 cases), so
the driver is ready before its first edge.

The pass device is a g5v0d10v5 PMOS of 2000 um at L 0.5 um in five binary-weighted segments
(125, 125, 250, 500 and 1000 um). The light range uses the first segment and lower amplifier
currents. The heavy range uses all five. An error amplifier (PMOS-input folded cascode) drives the
pass gate through a PMOS source follower, and the loop is compensated by indirect feedback into the
source of the output-side cascode. The amplifier and follower currents follow the load. A
sequencer in the 1.8 V domain, clocked at 8 MHz, wakes the regulator, hands it between the ranges
and gates PG.

```
        1.8 V control domain                  |                  VIN domain (3.8 to 5.5 V)
 EN ----+                                     |
 RANGE -+--> insera_seq (SystemVerilog) --> insera_lsup x10 --> bias_en boost range_hi gate_en
 CLK ---+          ^                          |                 seg_en[4:0] preload
 PG <--------------+<-------- insera_lsdn <---+---- insera_pgcomp <-- PGT
                                              |  insera_bias --> insera_ea --> insera_buf --> PGATE
                                      VREF ---+--> ea(-)            ^ CX <-- insera_cc <-- VOUT
                                              |     FB <------------ insera_div <-------- VOUT
                                              |  PGATE --> insera_pass --> VOUT (2 nF, load)
```

## Pins

| Pin | Domain | Function |
|---|---|---|
| VIN | supply | bootstrap supply, 3.8 to 5.5 V above VSS |
| VSS | ground | switch node |
| VOUT | output | 3.3 V, 2 nF external |
| VREF | input | 1.2 V reference from the chip |
| VDD18 | supply | 1.8 V control supply |
| EN | 1.8 V input | high wakes the regulator, low shuts it down at once |
| RANGE | 1.8 V input | low for the light range (to 1 mA), high for the heavy range (to 10 mA) |
| CLK | 1.8 V input | 8 MHz sequencer clock |
| PG | 1.8 V output | power good, deglitched over 8 clocks |

## Operation

One clock tick is 125 ns. The bias starts with EN itself, and EN reaches the sequencer's state
through a two-flop synchroniser, so the steps count from the first clock edge that samples EN high.
Wake-up always runs in the heavy configuration, and the light range is then reached by the ordinary
hand-over.

| Step | Ticks | Action |
|---|---|---|
| Synchronise | 2 | EN passes the synchroniser |
| Bias | 2 | boost and range_hi rise on the third edge |
| Ramp | 1 | the pass gate is released and seg0 joins on the fifth edge, with the 0.2 mA preload on VOUT |
| Segments | 4 | seg1 to seg4 join, one a tick |
| Boost | until the synchronised comparator is high on two samples in a row, 24 ticks from Ramp at most | the amplifier tail and follower run at their boosted currents |
| Settle | 4 | boost falls |
| On | | PG follows the comparator, and a light RANGE starts the hand-over to light |

![Timing diagram](timing.png)

The diagram is drawn by `doc/timing_diagram.py` from `make timing`, a run of the real-number model
with its typical parameters: a light wake-up at 100 uA, RANGE rising at 8.5 us, 5 mA 20 ticks
later, and EN falling at 15.5 us. The model shows each segment step of a hand-over at the largest
excursion of its block run, so the steps look larger than the transistor figures below.

- The amplifier output is held at VIN until the pass gate is released. The output then ramps under
  the amplifier's Cc-limited slew (about 5 V/us with the boosted tail) instead of jumping with a
  gate already at its rail.
- Hand-over to light removes seg4 to seg1, 4 ticks apart, then lowers range_hi on the next tick.
  Hand-over to heavy raises range_hi, waits 2 ticks and adds seg1 to seg4, 4 ticks apart. The steps
  are spaced so that the loop can walk the pass gate to each new width, since the amplifier slews
  the gate at under 1 V/us at light loads.
- The preload is on from Ramp to the end of wake-up, and in a light wake-up until two ticks after
  range_hi falls. It then fades rather than stepping off: a first-order sigma-delta switches it at
  a duty that starts at 255/256 and loses 1/16 of itself each tick, so the 0.2 mA leaves with a
  time constant of 2 us and its last pulse comes 53 ticks (6.6 us) after the hold. The light loop
  at 10 uA follows that decay, where a step release lifted the output by up to 50 mV and the loop
  took about 20 us to settle. Each pulse, one tick of 0.2 mA, moves the 2 nF output by 12.5 mV:
  in a copy of the wake_light run at ss, 125 C, 3.8 V, 10 uA the output rippled by about 12 mV peak
  to peak while the preload faded. A recovery or Off cuts the fade. Hand-overs from On run without the preload,
  because switching it moves the output by more than the segment steps do.
- PG rises on the edge that ends Settle, with the synchronised comparator high. In a light wake-up
  this is the first edge of the hand-over to light, with the output already regulated. PG falls
  only after the comparator has been low for 8 samples in a row, so a gate-driver pulse does not
  clear it. The comparator falls at 92.7 % of the output and rises again at 95.6 % (tt). PG
  therefore follows the settled output by the comparator's delay, its synchroniser and Settle: in
  the wake-up curve at tt it rises about 3.1 us after EN, 1.3 us after the output has settled.
- EN low resets the sequencer at once, ties the pass gate to VIN and opens the divider. An NMOS
  switch on VOUT, about 2 kOhm near VSS, pulls the output down and holds it at VSS. The output
  clamp also conducts briefly at shutdown entry: with the divider open, PGH rises to the output,
  the upper comparator (whose tails are kept up from the charged output) trips, and the clamp takes
  the output down fast before the pull-down holds it.

### Supervision

The supervisor (insera_sup) runs in the VIN domain from its own small bias, which starts with
EN. Its output SUP_OK is high only while three checks pass, and it reaches the sequencer through a
down-shifter.

| Check | Rises | Falls |
|---|---|---|
| VIN lockout, a res_high_po divider of VIN against VREF | 3.50 V | 3.15 V |
| VREF, against the bias current in a matched res_high_po | about 0.9 V | about 0.9 V |
| VDD18, a divider of VDD18 against VREF, with at least 4 ticks of delay on the rising side | 1.53 V | 1.37 V |

SUP_OK is held low until the supervisor's bias is ready and is valid about 0.15 us after EN, inside
the five ticks before Ramp. While it is low the sequencer is held in reset, except bias_en, which
stays EN so that the supervisor keeps its enable. Ramp waits for it, so a wake-up with EN already
high starts only once VIN has passed the lockout, and a sag below the lockout ends in a reset and a
fresh wake-up from whatever charge the output holds.

The VDD18 check also drives HOLD, which forces every up-shifter low in either latch state while
VDD18 is short. HOLD is kept by a bias-free detector once VDD18 has gone, so the regulator shuts
down to leakage and its output is pulled to VSS. **EN must stay low while VDD18 rises.**

The amplifier's reference passes a soft start (insera_ss, about 0.2 us), held at VSS while the pass
gate is tied to VIN. A wake-up into a charged output then meets the output with the loop closed,
and does not overshoot.

### Power-good window and output clamp

The comparator (insera_pgcomp) has a second threshold on the divider's PGH tap, two units below FB,
at 105.3 % of the output. PG is high only while the output is inside 93 % to 105 % of its set
value: the lower threshold falls at 93 % and rises near 95 %, the upper one rises at 105.3 % and
falls near 104.8 %. Above the upper threshold an NMOS on VOUT sinks current, driven linearly so
that it holds the output at the threshold without ringing. The clamp bench (pgcomp_check) reads it
while the clamp pulls a 2 nF output back from 3.6 V, with the comparator tripped from the start and
its bias from an ideal 1 uA source: 29.4 mA at ss_cold, 36.7 mA at tt and 36.1 mA at ff_hot, at
3.55 V (the clean-clone CI run of 55bf0e0). That is a pull-back figure, not a holding current: the current that holds the output at 3.55 V from the core's own bias, at a 3.8 V
input in particular, is not measured by any bench of this project.
The clamp is off inside the window and in shutdown, apart from its brief conduction at shutdown
entry (see Operation).

When PG falls while the sequencer is in On, as in a sag that stays above the lockout, the sequencer
runs Boost and Settle again, so the gate slews back at the boosted rate when VIN returns.

### Load rules

- In the light range the load must stay within 1 mA.
- After RANGE rises the load must stay within 1 mA for 20 ticks (2.5 us). The hand-over normally
  ends 17 ticks after the pin, when seg4 joins. If RANGE rises during a hand-over to light, that one
  finishes first, and the load must stay within 1 mA until seg4 has joined.
- Before RANGE falls the load must already be within 1 mA.

## Electrical characteristics

Load capacitance 2 nF, VREF 1.2 V. The corners are tt (5.0 V, 27 C, VDD18 1.8 V), ss_cold (ss,
3.8 V, -40 C, high R and C, VDD18 1.62 V) and ff_hot (ff, 5.5 V, 125 C, low R and C, VDD18 1.98 V).
The amplifier, buffer, compensation capacitor and divider are simulated from their extracted
layouts (capacitance only), the bias, pass device, comparator and level shifters from their
schematics. Every figure comes from `make signoff` on commit 2b28bb3 (build/signoff/insera/spec/
values.csv). The worst column is the worst of the three corners, or the corner named.

| Parameter | Conditions | tt | Worst | Limit | Bench |
|---|---|---|---|---|---|
| Output voltage | light, 10 uA to 1 mA, VIN 3.8 and 5.5 V | | 3.292 to 3.299 V | 3.201 to 3.399 V | reg_light |
| Output voltage | heavy, 0.5 to 10 mA, VIN 3.8 and 5.5 V | | 3.292 to 3.299 V | 3.201 to 3.399 V | reg_heavy |
| Output voltage, mismatch | light, 100 uA, mean +-3 sigma of 30 samples | 3.264 to 3.327 V | 3.262 to 3.332 V | 3.201 to 3.399 V | reg_light |
| Output voltage, mismatch | heavy, 3 mA, mean +-3 sigma of 30 samples | 3.269 to 3.324 V | 3.267 to 3.326 V | 3.201 to 3.399 V | reg_heavy |
| Phase margin | light, 10 uA, 100 uA, 1 mA | 58.5 deg | 58.5 deg (tt, 100 uA) | at least 45 deg | loop_light |
| Phase margin | heavy, 0.5, 3, 10 mA | 61.5 deg | 60.7 deg (ss_cold, 10 mA) | at least 45 deg | loop_heavy |
| Phase margin | heavy configuration, 100 uA | 45.2 deg | 35.2 deg (ff_hot) | | loop_heavy |
| Phase margin | heavy configuration, 10 uA | 16.6 deg | 16.6 deg (tt) | | loop_heavy |
| Undershoot | heavy, 0.5 to 10 mA in 100 ns | 179 mV | 196 mV (ff_hot) | at most 450 mV | load_step |
| Wake-up time | EN to within 2 %, heavy, 1 mA | 1.79 us | 2.42 us (ss_cold) | at most 3.0 us | wake |
| Wake-up time | EN to within 2 %, light, 10 uA | 1.77 us | 2.68 us (ff_hot) | | wake_light |
| Wake-up time | from a 2.5 V pre-charged output, heavy, 1 mA | 2.00 us | 2.53 us (ff_hot) | | wake_precharged |
| Wake-up peak | from a 2.5 V pre-charged output, heavy, 1 mA | 3.31 V | 3.64 V (ff_hot) | | wake_precharged |
| Hand-over excursion | either way, 10 uA, 300 uA, 1 mA, from a settled output, controls driven as the sequencer drives them | 25.6 mV | 27.5 mV (ff_hot) | | handover |
| Dropout | 10 mA, output 1 % low | | 99 mV (ss_cold) | at most 350 mV | dropout |
| Ground current | light, no load | read before the output had settled; see Release 2 | | at most 40 uA | iq |
| Ground current | heavy, 0.5 mA | 120 uA | | at most 150 uA | iq |
| Shutdown current, from VIN | EN low; the VDD18 current is not included | | 0.19 uA (ff_hot) | at most 2 uA | shdn |
| Output in shutdown | unloaded | 0.18 mV | 14.7 mV (ff_hot) | | shdn |
| Input current, VDD18 missing | EN low | 0.003 uA | 0.19 uA (ff_hot) | | vdd18_late |
| Bias start-up | to 90 % of its current | 0.13 us | 0.47 us (ss_cold) | at most 1.0 us | start |
| Line transient | VIN 4 to 5.5 V in 10 us, both ranges | 19.3 mV | 19.3 mV (tt) | at most 60 mV (stretch) | line |
| PSRR | 100 kHz, heavy, 3 mA | 40.4 dB | 39.3 dB (ss_cold) | at least 30 dB (stretch) | psrr |
| Power-good trip | falling, at the tap against VREF | -1.0 mV | -1.1 mV (ff_hot) | | pgcomp_check |
| Whole circuit | settled output error through wake-up, pulses, hand-overs | 0.11 % | 0.25 % (ff_hot) | at most 3 % | func |

### Release 2

The supervisor, the window comparator with its clamp, the soft start, C1 on VIN, the amplifier's
input pair in its own well, the keepers of the comparator tails, the bias core in four-unit groups,
the stiffer soft start, the follower split with the range and the power-good pair's well on VIN
changed the circuit after the table above was made. These figures come from `.ci/run` on a clean
clone of commit 3388745, with the amplifier, buffer, compensation capacitor and divider extracted.

| Parameter | Conditions | tt | Worst | Limit | Bench |
|---|---|---|---|---|---|
| Wake-up time | EN to within 2 %, heavy, 1 mA | 1.64 us | 2.29 us (ss_cold) | at most 3.0 us | wake |
| Wake-up time | heavy, 1 mA, mean + 3 sigma of 30 mismatch samples | | 2.62 us (ss_cold; the samples 2.05 to 2.51 us) | at most 3.0 us | wake |
| Wake-up time | light, 10 uA | 1.63 us | 2.27 us (ss_cold) | at most 3.0 us | wake_light, run by the model bench |
| Wake-up time | light, 10 uA, 125 C, 3.8 V | 1.67 us | 1.67 us (tt) | at most 3.0 us | wake_light |
| Wake-up time | from 2.5 V and 3.0 V, heavy, 1 mA | 1.58 us | 2.01 us (ss_cold) | at most 3.0 us | wake_precharged |
| Wake-up peak | from 2.5 V and 3.0 V, heavy, 1 mA | 3.314 V | 3.314 V (ss_cold) | at most 3.40 V | wake_precharged |
| Hand-over excursion | either way, 10 uA, 300 uA, 1 mA, from a settled output, controls driven as the sequencer drives them | 35.0 mV | 37.2 mV (ss_cold, to light at 1 mA) | at most 50 mV | handover |
| Undershoot | heavy, 0.5 to 10 mA in 100 ns | 183 mV | 200 mV (ff_hot) | at most 450 mV | load_step |
| Line transient | VIN 4 to 5.5 V in 10 us, both ranges | 9.7 mV | 9.7 mV (tt) | at most 60 mV (stretch) | line |
| PSRR | 100 kHz, heavy, 3 mA | 34.4 dB | 34.1 dB (ff_hot) | at least 30 dB (stretch) | psrr |
| Ground current | light, no load, output settled at its set value | 20.2 uA | | at most 40 uA | iq |
| Ground current | heavy, 0.5 mA | 125.1 uA | | at most 150 uA | iq |
| Shutdown current, from VIN | EN low; the VDD18 current is not included | | 0.30 uA (ff_hot) | at most 2 uA | shdn |
| Dropout | 10 mA, output 1 % low | | 100 mV (ss_cold) | at most 350 mV | dropout |
| Bias start-up | to 90 % of its current | 0.17 us | 0.30 us (ss_cold) | at most 1.0 us | start |

| Parameter | Conditions | Figure | Limit | Run |
|---|---|---|---|---|
| VIN lockout | rising, falling | 3.542 to 3.573 V, 3.128 to 3.147 V | 3.35 to 3.65 V, 3.00 to 3.30 V | sup_check, three corners |
| EN to SUP_OK | | 0.142 to 0.177 us | at most 0.5 us | sup_check, three corners |
| Supervisor current | enabled | 1.26 to 2.54 uA | at most 3 uA | sup_check, three corners |
| Supervisor current | BIAS_EN low | 52 nA (ff_hot) | at most 100 nA | sup_check |
| VDD18 check | falling, rising, rising delay | 1.36 to 1.38 V, 1.51 to 1.54 V, 0.67 to 1.01 us | | sup_check, three corners |
| Output peak, EN before VIN | 0.2 us edge, heavy, 1 mA | 3.315 V (tt), 3.315 V (ss_cold), 3.313 V (ff_hot) | at most 3.40 V | en_before_vin |
| Output peak, sag | 3.0 and 3.35 V, 0.2 us recharge, heavy, 1 mA | 3.343 to 3.351 V (tt), 3.315 V (ss_cold), 3.364 to 3.373 V (ff_hot) | at most 3.40 V | sag |
| PG faults | EN before VIN, sags, VREF open, VREF ramp | 0 | 0 | en_before_vin, sag, vref_open, vref_ramp |
| Output peak, VDD18 dip | 0.9 V for 0.5 us, 10 mA | 3.299 V (tt), 3.297 V (ss_cold), 3.296 V (ff_hot); 3.294 to 3.296 V after the wake-up | at most 3.40 V | vdd18_dip |
| Input current, VDD18 lost | 45 to 50 us after VDD18 fails, EN high | 0.02 uA (tt), 0.23 uA (ff_hot) | at most 2 uA | vdd18_lost |
| Output clamp | VOUT 3.55 V, pulling 2 nF back from 3.6 V with an ideal 1 uA bias | 29.4 mA (ss_cold) to 36.7 mA (tt) | at least 25 mA | pgcomp_check, three corners (schematic) |
| Upper trip | PGH against VREF, rising | 1.0 to 3.7 mV | | pgcomp_check, three corners (schematic) |

The second table comes from the same run. The wider grid of `make events` on commit 8f0beac
(doc/events.txt) adds sags to 3.2 V, recharges in 0.5 and 10 us and the light range. Its PG faults
are 0 in all 54 sags, but 17 of them peak above 3.40 V: every sag to 3.2 V recharged in 0.2 or
0.5 us (3.42 to 3.71 V, ff_hot heavy at worst) and five of the six light-range sags to 3.35 V. A
sag to 3.2 V stays above the lockout's falling threshold, so the regulator runs on in dropout with
its loop saturated, and the pass device carries far more than the load when VIN returns. The
sag rows' limit is 3.40 V, and these cases are on the pending list.

## Sequencer

insera_seq is synthesised and routed by the kit's stock OpenROAD flow on sky130hd (`make seq_flow`,
flow/insera_seq) at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners with a 5 % derate.
The SDC treats EN, RANGE and PGCMP as asynchronous, since each passes a synchroniser, and gives
the outputs 20 ns of the tick for the level shifters. The self-checking testbench around the
real-number model and the reset test run in Icarus (`make seq_sim`).

| Check | Figure | Limit |
|---|---|---|
| Worst setup slack, 8 MHz | 102.5 ns | at least 0 ns |
| Worst hold slack | 0.148 ns | at least 0 ns |
| Routing violations | 0 | 0 |
| Cells after synthesis | 233, of them 36 flip-flops (1,917 um2) | |
| Design area after routing | 2,272 um2, 44 % of the core | |
| Testbench failures | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |

## Typical curves

The PNG files are made by `doc/plots.py` from the runs of `make plots` on commit 2b28bb3, with the
four drawn blocks extracted. They predate release 2 and were not made again: the soft start slows
the wake-up curve's start, and C1 on VIN lowers the line curve's excursion.

![Wake-up](wake_tt.png)

Wake-up from EN in the heavy range at 1 mA, tt.

![Load step](load_step_tt.png)

Load step from 0.5 to 10 mA and back with 100 ns edges, heavy range, tt.

![Loop gain, light range](loop_light_tt.png)

Loop gain in the light range at 10 uA, 100 uA and 1 mA, tt.

![Loop gain, heavy range](loop_heavy_tt.png)

Loop gain in the heavy range at 0.5, 3 and 10 mA, tt.

![Line step](line_tt.png)

VIN stepped from 4 to 5.5 V in 10 us and back, light range at 100 uA and heavy range at 3 mA, tt.

![PSRR](psrr_tt.png)

Rejection of ripple on VIN, heavy range, 3 mA, VIN 5.0 V, tt.

![Dropout](dropout_ss_cold.png)

Output against a slowly falling input at 10 mA, heavy range, ss_cold.

## Layout

The error amplifier, buffer, compensation capacitor and divider are drawn by one Magic script each
(layout/), from the kit's device generators. Each passes DRC and LVS in its own configuration. The
PNG files are made by `doc/layout_plots.py` (`make layout_plots`).

| Block | Area | Matching |
|---|---|---|
| insera_ea | 11,160 um2 | input pair in two rows ABBA over BAAB, in its own well on TAIL, load, tail and sink mirrors interdigitated, dummies at every row end, guard rings |
| insera_buf | 3,770 um2 | follower mirror in one row, dummy A B B A dummy, follower in its own well on DRV |
| insera_cc | 4,340 um2 | eight 11 x 11 um MIM units ringed by 16 dummies, bottom plates on VOUT |
| insera_div | 2,550 um2 | 110 units in three rows with end dummies, each leg centred on the array's centre unit |

![Error amplifier](layout_ea.png)

![Buffer](layout_buf.png)

![Compensation capacitor](layout_cc.png)

![Divider](layout_div.png)

## Real-number model

rtl/insera_ldo_model.sv stands in for the regulator in chip simulations. It contains insera_seq
(rtl/insera_seq.sv, which must be compiled with it) and models the analog core on a 1 ns step at
the level of its circuit:
- the amplifier's output current, a tanh of the error at FB limited by the smaller of the tail and
  the folding sink, both following the sensed load, with boost;
- the amplifier output node (C1 of each range), with Cc feeding the output's slew back into it, and
  the amplifier output held at VIN for a measured time after the gate release;
- in the light range, the floating bottom plate of C1's heavy part, which follows a falling
  amplifier output and is held above VIN by the drain junction of its open switch on a rising one;
- the follower, which pulls the gate down at once but up only at its bias current over the gate
  capacitance of the enabled width;
- the pass current from a measured table per um of enabled width, limited in dropout;
- the soft start of the reference, the preload, the divider and the output pull-down;
- the window comparator with its delay, the upper threshold with its clamp, and the supervisor's
  VIN lockout with SUP_OK.

The light-range wake-up (the heavy loop below 1 mA, the hand-over and the preload's release), the
hand-over glitch and the wake-up from a charged output follow from these mechanisms rather than
being fitted. It needs a simulator with real ports (Icarus 13 with -g2012 serves).

| Port | Type | Function |
|---|---|---|
| CLK, EN, RANGE | logic | as the pins |
| VIN | real | input voltage, V |
| ILOAD | real | load current drawn from VOUT, A |
| VOUT | real | output voltage, V |
| PG | logic | as the pin |

Without arguments the model uses its typical parameters, from the model bench's block runs at tt.
`+insera_params=FILE` replaces them with one `NAME value` line each, in SI units. The model bench
(benches/model) runs the block decks at each corner (bias, currents, iv, ea, release, slew, light,
pass, window, sup, soft and buf) and writes such a file in build/signoff/insera/spec/model/CORNER/
model_wake/params.txt. The model prints how many parameters it read, and stops on an unknown name.
The output pull-down in shutdown is not measured and holds its design value (2 kOhm).

The model's own wake-up time (heavy, 1 mA, at most 3 us) is judged on a second bench, model_time,
which runs the same script with `--model-only`: the block decks and the model, without the
transistor wake-ups. It takes about 1.5 minutes a corner instead of about 6.

The model is compared with three transistor runs of the whole circuit at each corner: the wake
bench's wake-up (heavy, 1 mA), the wake_light bench's (light, 10 uA) and a heavy wake-up at 1 mA
from an output pre-charged to 3.0 V.

| Corner | Heavy wake-up, model / transistors | Light wake-up, model / transistors | Peak from 3.0 V, model against transistors |
|---|---|---|---|
| tt | 1.517 / 1.643 us (7.69 %) | 1.505 / 1.633 us (7.82 %) | -12.1 mV |
| ss_cold | 2.164 / 2.290 us (5.50 %) | 2.158 / 2.275 us (5.16 %) | -11.9 mV |
| ff_hot | 1.369 / 1.382 us (0.91 %) | 1.383 / 1.369 us (1.08 %) | -11.2 mV |

The limits are 15 % for both wake-ups and 50 mV for the peak. The figures come from the model
bench in the clean-clone CI run of 3388745. The goal of 5 % is not met at tt and ss_cold. The light wake-up is decided by its heavy first part, which the model ends
early by about as much as the heavy wake-up. The model has no charge from the power-good
comparator's inputs into the divider and no lead of FB on the ramp, and its heavy wake-up ends
0.13 us before the transistors' at tt (1.517 against 1.643 us); where the ramps end was not read.

The model does not cover line transients or PSRR, noise, or temperature within a run.

## Limits of this release

- The output sits 1 to 8 mV below 3.3 V over line, load and corners.
- In the heavy configuration the loop margin is 16.8 to 21.7 deg at 10 uA, and 36.4 deg at 100 uA at
  ff_hot (CI run of 55bf0e0).
  The heavy range is specified from 0.5 mA, the preload covers the wake-up, and a hand-over at
  10 uA moves the output by 22 mV or less.
- The amplifier's DC gain is 54 dB at ff_hot (73 dB at tt), where the output-side load cascode
  leaves saturation.
- At ss, -40 C and 5.5 V, a 100 us VIN ramp with EN tied high gives a bias start-up of 3.7 us
  (make crossings), because the bias current still rises by 11 % between 4.95 and 5.5 V.
- The bottom plate of the heavy part of C1 floats in the light range, so a hand-over to heavy after
  a load step in the light range moves the output by up to about 50 mV at ff_hot (a hand-over
  bench with a history, not kept in the project).
- PSRR at 100 kHz is 34.1 to 34.4 dB (the stretch row asks 30 dB): the power-good pair's well on
  VIN couples VIN into the PGT tap and so into FB. With the well on the pair's tail it was 41.6 dB
  at ff_hot (CI run of d47a653), but the tail then pushed charge into the divider on the wake-up
  ramp. A sag to 3.0 V at ff_hot now peaks at 3.373 V (at most 3.40 V, CI run of 3388745).
- The supervisor's VDD18 check works at its thresholds only while the regulator is enabled. With
  EN low its bias-free detector forces the up-shifters low only once VDD18 is below about 0.7 to
  1.0 V, which the up-shifters' own hold devices cover.
- The sequencer's layout is not checked by LVS: the flow's LVS step does not run as installed.
