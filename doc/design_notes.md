# Design notes

Failures met while designing, each with its cause and the fix taken. Figures come from `signoff sim`
runs of the schematic at the corner named.

## Regulator loop and wake-up

- **Wake-up overshoot from a slow divider.** The first divider used units of W 1.41 um and L 48 um.
  Their poly-to-substrate capacitance (about 0.8 pF along the string) made FB lag a 5 V/us ramp by
  about 0.19 V (0.5 V at VOUT), so the output overshot to 3.9 V and wake-up took 3.7 us at tt. The
  units are now W 0.35 um and L 10.4 um (same 11.3 kOhm, about 15 times less capacitance) and the
  feed-forward capacitor was cut to 60 fF to match. FB now follows the ramp within 2 mV.
- **Input-pair well on the tail node.** With the input pair's body at TAIL, the n-well capacitance
  hung on TAIL, which could not follow FB during the ramp, so FB saw the pair's gate capacitance
  and lagged further. The body is now at VIN. Wake-up at tt fell from 3.7 us to 1.3 us.
- **Slew runaway through the load-tracking tail.** During the ramp the inrush current reaches the
  sense fingers, the tail grows with it, and the ramp rate I_tail/Cc rises with the inrush that it
  causes. The ramp ran at about 10 V/us instead of 5 V/us. The tail's load part is now cut while
  BOOST is high.
- **Wake-up from a gate already at the rail.** During the bias step the loop is open and the
  amplifier output falls to its lower rail. When GATE_EN released the pass gate, the follower
  pulled it to about 1.8 V and the first segment drove the output at 14 V/us, past the loop's
  reach: 3.72 V peak and 2.44 us at ff_hot. The amplifier output is now held at VIN until GATE_EN
  rises, so the ramp starts from an off pass device under the amplifier's Cc-limited slew. Wake-up
  at ff_hot fell to 1.29 us with a 3.39 V peak.
- **Cascoded load mirror.** A wide-swing PMOS cascode on the amplifier load removes the
  systematic offset of a simple mirror, whose two drains sit about 1 V apart. With VCASP at
  VIN - 1.43 V the mirror devices fell into triode at the heavy-range currents and the margin at
  10 mA dropped from 83 deg to 17 deg. With VCASP at VIN - 1.8 V (a longer diode in the bias) the
  mirror keeps 0.6 V at 25 uA, the heavy margin stays at 75 deg or more, and the output at tt moved
  from 3.27 to 3.29 V.
- **Slow cascode bias at wake-up.** The first VCASP branch ran at 0.5 uA into 0.5 pF and took about
  5 us to settle after BIAS_EN. Until then the load cascodes were off, the amplifier output could
  only fall, and the output ran to VIN (6.8 us, 5 V peak at tt). The branch now runs at 2 uA into
  0.1 pF and settles in about 0.3 us, before the pass gate is released.
- **Output spread under mismatch, light range.** In the light range each folding sink carries
  0.6 uA and the load mirror 0.5 uA against 0.1 uA in each input device, all in weak inversion, so
  the threshold mismatch of the sinks reaches the input multiplied by about 6, and that of the load
  mirror by about 5. Three attempts were run at tt with 30 fixed-seed samples at 100 uA (row
  vout_light_mismatch, mean - 3 sigma against 3.201 V):
  1. sinks W 40 L 5, load W 20 L 4: 3.183 V (sigma 30.6 mV);
  2. sinks W 80 L 10, load W 40 L 8: 3.221 V (sigma 17 mV), but the load's gate capacitance put a
     pole at XA near the heavy-range crossover and the margin at ff_hot fell to 12.7 deg, so it was
     not kept;
  3. sinks W 80 L 10, load W 20 L 4: 3.193 V (sigma 27.6 mV);
  4. the same with the cascoded load mirror above, load W 40 L 4: 3.220 V (sigma 24.0 mV, mean
     3.292 V), met. Most of the gain came from the mean, which the cascodes brought 18 mV closer to
     3.3 V.
- **Output spread under mismatch, second pass.** Another seed gave 3.212 V with a sigma of 26 mV,
  too close to the limit. A bench that prints FB/VOUT and FB - VREF for each sample split the
  sigma (tt, 30 samples, light range at 100 uA): the divider ratio gives 4.7 mV at the output, and
  the amplifier 8.3 mV at its input. At 100 uA each input device ran 0.21 uA against 1.5 uA in each
  sink and 1.3 uA in each load device, so the gm ratios were 6.1 (sinks) and 4.9 (load), and the
  input-referred terms came to 2.7 mV (pair), 2.5 mV (sinks) and 6.6 mV (load). Tried, each with
  30 samples and the loop and wake-up benches at tt:
  1. pair W 40 L 4 and sinks L 20: 21.1 mV, and wake-up 2.40 us, because the sink gates slow the
     ISINK line in the boost;
  2. pair W 40 L 4, sinks L 20 and load L 20: 9.6 mV, but the loop was unstable (pole at XA);
  3. pair W 40 L 4, sinks L 20 and load L 8: 14.2 mV, heavy margin 54 deg at 0.5 mA;
  4. pair W 40 L 4 and the tail mirror 2:1: 11.5 mV, but the boosted tail doubled to 18 uA,
     exceeded the sinks and wake-up took 8 us;
  5. as 4 with the boost fingers of the bias halved (boosted tail 9.4 uA as before) and load L 6:
     10.2 mV, with wake-up at ff_hot 2.63 us from the pair's capacitance on TAIL and FB;
  6. as 5 with the pair at W 40 L 2: 10.8 mV (tt), 12.1 mV (ss_cold), 9.9 mV (ff_hot), light margin
     60.8 deg and heavy 61.8 deg at tt, wake-up 1.56 to 2.22 us. Kept.
- **Load mirror length and the heavy margin.** The L 6 load of the kept variant put the XA mirror
  pole near the heavy-range crossover at 0.5 mA. At ff_hot the margin there was 43.4 deg on the
  schematic and 36.8 deg with the four blocks extracted, which the first runs at tt had not shown.
  The load is back at L 4. With the blocks extracted the margin is 63 deg at ff_hot and 0.5 mA, and
  the light-range sigma 11.4 mV at tt.
- **Feed-forward capacitor after the pair grew.** The W 40 pair doubled the gate capacitance on FB,
  and the 64 fF feed-forward capacitor no longer matched it. FB lagged the boosted ramp, and a
  wake-up from a pre-charged output took 3.18 us at ff_hot with a 3.81 V peak, extracted. At 151 fF
  the time was 1.70 us and the peak 3.59 V, at 133 fF (the largest MIM that fits beside the
  divider array) 1.88 us and 3.64 V. The heavy margin at 10 mA stays at 61 deg or more at 133 fF;
  with 200 fF it fell to 44.8 deg at tt, since FB then rises above 4/11 of VOUT near the crossover.
- **Preload release in the light range.** With the blocks extracted, the light-range wake-up at
  10 uA took 7.6 us at tt. Releasing 0.5 mA two ticks after range_hi fell lifted the output 52 mV,
  the amplifier's output went to its rail, and at 10 uA the output needed about 15 us to come back.
  The preload is 0.2 mA now, and the same wake-up takes 1.69 us.
- **Hand-over dips.** With 300 uA in the light range each hand-over to light pulled the output
  75 mV down (104 mV before the amplifier change). The handover bench, which drives the controls as
  the sequencer does, showed two causes. Removing a segment each tick shrinks the pass width 16
  times in 0.5 us, and the pass gate must fall about 0.5 V while the amplifier slews it at
  0.75 V/us at these currents. The 0.5 mA preload, switched on at the first step, added a load step
  in the heavy configuration. With the preload alone the dip was 28 mV, with the segments alone
  38 mV. At 10 uA the preload leaving after a hand-over to heavy left the heavy loop ringing
  (128 mV). The sequencer now spaces the segment steps 4 ticks apart and runs hand-overs from On
  without the preload. On the schematic the excursion was 9 to 26 mV at 10 uA, 300 uA and 1 mA at
  the three corners, both ways, and 14 to 28 mV with the four blocks extracted.
- **Comparator output during bias start-up.** With PGT at 0 V the comparator's output went high
  for about 0.34 us while the bias started, and only the sequencer's timing hid it. The second
  stage's pull-up took its bias at once, while the first stage's output charged from 1 uA. Its gate
  now reaches the bias line through about 0.4 MOhm with 0.5 pF to VIN, so the pull-up starts after
  the first stage has settled. The pgcomp_start bench reads a peak of 2e-5 mV at the 1.8 V side at
  tt, and the thresholds in pgcomp_check did not move.
- **Heavy range at 10 uA.** At 10 uA in the heavy configuration the outer crossover (tail of 1 uA)
  lies above the inner one (gm of the pass device about 0.25 mS with C1 of 1 pF), and the margin
  is 22 to 29 deg over the corners. The heavy range is specified from 0.5 mA. The sequencer switches a 0.5 mA
  preload on during wake-up. A hand-over at 10 uA moves the output by 22 mV or less without it
  (handover bench, blocks extracted). The static row stays a listed miss.
- **Heavy configuration at 10 uA, three attempts.** Each was run on the schematic buffer at tt with
  loop_heavy at 10 uA, 100 uA and 10 mA, and none was kept:
  1. the heavy part of C1 cut from 0.8 to 0.39 pF (W 14 L 14): 22.0 deg at 10 uA, 64.9 deg at
     100 uA, 56.1 deg at 10 mA;
  2. the heavy tail base cut from 0.8 to 0.3 uA (MTH W 1.5): 21.0 deg at 10 uA, 52.6 deg at 100 uA,
     62.2 deg at 10 mA;
  3. both: 26.9 deg at 10 uA, 71.3 deg at 100 uA, 56.8 deg at 10 mA.
  At 10 uA the pass device's gm is too small for the inner crossover to clear the outer one even with
  the smaller C1 and tail, and both cuts take margin from the 10 mA end. The row stays a listed miss
  at 16.6 deg (blocks extracted).
- **Pull-down out of the model range.** The first VOUT pull-down used L 40 um, beyond the largest
  g5v0d10v5 bin (L 20 um). It is W 0.5 um and L 20 um.
- **Light wake-up at 125 C and a 3.8 V input.** The light wake-up at 10 uA took 7.43 us at ff,
  125 C and 3.8 V (4.24 us at tt, 125 C, 3.8 V), against 1.3 to 2.5 us at the three corners. A
  copy of the wake_light run with the inner nodes saved showed two causes, each a step that the
  light loop at 10 uA (tail 0.2 uA, about 0.07 V/us at the pass gate) cannot follow:
  1. the soft start's REF (200 kOhm into 1 pF) rode on TAIL through the input pair, whose body
     is on TAIL. It rose 20 mV above VREF during the ramp and fell 12 mV below it when boost
     ended, so the output overshot to 3.381 V, the pass device went off, and the unboosted heavy
     loop at 0.2 mA let the output sag to 3.18 V during the hand-over;
  2. the follower's current falls about tenfold when range_hi falls, so its Vsg fell by about
     0.1 V and the pass gate stepped down with it, and the output rose 27 to 46 mV within 0.5 us
     of the hand-over, on top of the preload's release.
  RSS is now 50 kOhm and CSS 4 pF (the same 0.2 us). The follower is split in two halves of W 20,
  and the drain switch of one of them opens with range_hi, so the follower's current density, and
  its Vsg, fall by less at a hand-over to light. On copies of the run the stiffer REF alone gave
  1.59 us (peak 3.351 V after 3 us), and a split of W 10 light and W 30 heavy 1.59 us and
  3.335 V. That split held the current density equal at 1 mA, and the hand-over to light at 1 mA
  then dipped by 43 to 47 mV (handover bench, three corners), because the old step of the
  follower had been hiding the dip of the last segment step one tick before. The even split
  gives 36 to 38 mV there and the same wake-up time. With the stiffer REF and the even split in
  the schematic and the buffer's layout, `signoff sim wake_light` gives 1.44 us at ff, 125 C,
  3.8 V and 1.73 us at tt, 125 C, 3.8 V (row wake_light_hot_low_input). The preload's release
  still lifts the output by about 45 mV, and at 10 uA the light loop takes more than 15 us to
  settle from it, so the final value of the bench (18 to 20 us) sits about 10 mV below the settled
  output at ff, 125 C, 3.8 V.
- **Heavy wake-up under mismatch.** Nominal wake-ups at ss_cold took 2.51 us, but 30 fixed-seed
  samples gave a mean + 3 sigma of 3.76 us, the slowest 3.83 us (row wakeup_mismatch, `signoff sim
  wake --samples 30` at ss_cold). A copy of the slowest sample with the inner nodes and the EA's
  branch currents saved showed three causes, each a current that the whole wake-up rests on:
  1. in boost each folding sink carried about the boosted tail (7.6 against 7.2 uA at ss_cold), so
     while REF was still below the coupled-up FB the REF-side input device took the whole tail,
     the sinks could not fold it and CX charged to 0.5 to 1.1 V; the pull-down that then releases
     the amplifier output, and the ramp itself, were 2 Isink - I_tail, a difference of two
     comparable currents;
  2. the bias currents themselves spread widely: in bias_out over 30 samples at ss_cold the
     boosted tail had a sigma of 12 % and the boosted sink current 20 % of its mean, and the
     slowest sample ran at 60 % of the nominal tail. The core's unit devices (W 4 L 2) and its
     PMOS mirror (W 5 L 2) set most of it, since the core's delta-Vgs is only about 40 mV at -40 C;
  3. the amplifier's sink line (the gates of three W 80 L 10 sinks, about 7 pF) is charged by the
     sink current alone, so in a low sample it was still rising when the gate was released.
  Attempts, each with 30 samples at ss_cold unless named (mean + 3 sigma of the wake-up time):
  1. eleven boost fingers on the sink instead of five, so each sink carries about 1.3 to 1.5 times
     the boosted tail and the release rests on the tail alone: 3.54 us (nominal 2.54 us);
  2. as 1 with the core devices at four times their area by doubling W and L (MN1, MN2 W 8 L 4,
     MP3, MP4 W 10 L 4): 3.28 us over 24 samples, the tail's sigma 7.5 % and the sink's 14 %.
     With a hold diode (next) and the kick of the sink line from the bias's start-up node it gave
     2.81 us, but the longer core devices no longer matched the W 4 L 2 and W 5 L 2 mirrors they
     feed: every bias current rose (the boosted tail by 39 % at ff_hot), the sinks fell below the
     tail there, CX charged to 1.36 V while REF was below a pre-charged FB, and the wake-up from
     3.0 V peaked at 3.403 V at ff_hot. Not kept;
  3. as 1 with the amplifier output held a diode drop below VIN until the gate release (a W 10
     diode in series with the hold switch) and the sink-line kick, with the old core: 3.80 us over
     16 samples. The hold diode shortened the release by 0.12 us nominal and 0.18 us in two slow
     samples, but over 30 samples with the core of attempt 4 it gained nothing, so it was not kept;
  4. as 1 with the core in four parallel groups of its own units and a quarter of its resistance
     (R1 to R4 at W 4), the exact scaling of the beta multiplier, and the sink-line kick: the
     currents stay within 15 % of the old ones at every corner, the bias starts in 0.30 us at
     ss_cold instead of 0.47 us, the tail's sigma is 7.2 % and the sink's 12.7 %, and the wake-up
     gives 3.18 us with the hold diode and 3.15 us without it (nominal 2.58 us). Kept without
     the hold diode.
  After attempt 4 every sample stalled near 3.15 V for about 0.3 us at the end of the ramp, with
  FB up to 87 mV above 4/11 of VOUT (nominal at ss_cold: 2.58 us, against 2.16 us for the model).
  A copy of the nominal run with zero-volt sources in the FB, PGT and PGH connections showed where
  the charge came from: the amplifier's input drew at most 29 nA, but the power-good comparator's
  PGT input pushed up to 171 nA into the divider between 2.8 and 3.3 us, as PGT climbed through
  VREF. Its pair (W 20 L 5) sat in a well on its 1 uA tail, and the tail had to carry that well up
  the ramp. On copies of the run: a 250 fF MIM from FB to VSS gave 2.22 us (200 fF 2.54 us) and
  cost 10 deg of margin in the heavy configuration at 100 uA; a feed-forward capacitor of 3 x 3 to
  5 x 5 um instead of 7.4 x 8.6 um gave 2.50 to 2.52 us; the comparator pair's well on VIN gave
  2.29 us, with the PGT current at most 52 nA. The last is kept, in insera_pgcomp, which is not
  drawn; the rest of FB's lead on the ramp (up to about 70 mV at ss_cold) is the feed-forward
  capacitor against an input capacitance that rides on the amplifier's tail. With it
  `signoff sim wake --samples 30` at ss_cold gives a mean + 3 sigma of 2.62 us (samples 2.05 to
  2.51 us, sigma 0.106 us, nominal 2.29 us), and the row is met. The well on VIN has a cost,
  which the clean-clone CI run of 55bf0e0 showed: it couples VIN into PGT and so into FB, so PSRR
  at 100 kHz fell from 41.6 dB (ff_hot, CI run of d47a653) to 34.1 dB (the stretch row asks 30 dB)
  and a sag to 3.0 V at ff_hot peaks at 3.369 V instead of at most 3.346 V (pending).

## Supply events (release 2)

- **Wake-up from a charged output, at its cause.** From 2.5 V at ff_hot the output peaked at
  3.64 V. The amplifier output left VIN at the boosted slew (about 10 V/us into C1) and passed the
  pass device's threshold at that rate. The inner loop through Cc stops the gate only once the
  output moves, and it took tens of ns to do so, so the gate undershot, the output rose at
  13 to 17 V/us and reached 3.3 V before the amplifier (pulling up at I_tail / C1, about 5 V/us)
  could lift the gate back. A ramp from 0 V hides this, because the loop has settled onto its
  Cc-limited ramp long before the target. Two changes were tried on the schematic with the same
  stimulus (ff_hot, EN at 0.255 us, 1 mA):
  1. every segment enabled at gate release, so that the pass width is fixed before the loop
     engages: 3.457 V from 2.5 V, 3.491 V from 3.0 V, wake-up from 0 V unchanged at 1.17 us. Not
     kept: the undershoot of the gate remains.
  2. a soft start of the amplifier's reference (insera_ss: VREF through about 200 kOhm into 1 pF,
     held at VSS while GATE_EN is low). The loop then runs closed while REF passes the
     pre-charged FB, where the reference moves at well under its initial rate: 3.306 V from
     2.5 V and 3.303 V from 3.0 V at ff_hot. From 0 V the first part of the ramp is still
     slew-limited, and wake-up moved from 1.17 to 1.40 us at ff_hot and from 2.42 to 2.40 us at
     ss_cold. Kept.
  The soft start first tied the resistor to VREF, which then carried 6 uA into the discharged
  capacitor whenever the gate was tied, in shutdown too. A series switch now opens it. The
  wake-up from a charged output at ss_cold was still too slow, for the reason in the next note.
- **Power-good comparator tails after a charged output.** From a 3.0 V pre-charged output the
  wake-up took 3.85 us at ss_cold. In shutdown the divider is open at its bottom, so PGT and PGH
  sit on the output, and the comparator tails float near 0.8 V. When BIAS_EN closed the divider
  the taps fell by about 1.8 V and dragged the tails, whose wells carry the input pairs' bodies,
  to -0.25 V. The 0.7 uA tail current then took about 2 us to lift them back to 2.4 V, and the
  gate-to-body capacitance of the 100 um2 input device carried some 200 nA into PGT all that
  time. FB read 6 % above 4/11 of VOUT, so the loop held the output near 3.1 V until the tails
  arrived. Each tail now has a keeper from VOUT (W 0.42 L 4), on while BIAS_EN is low, so on a
  charged output the tail waits above its operating point and comes down through the pair at
  enable. An empty output gives it nothing, so the shutdown current is unchanged. The case takes
  2.40 us at ss_cold, with a 3.314 V peak (`signoff sim wake_precharged`, ss_cold and ff_hot,
  2.5 and 3.0 V). On a copy of the run, a divider closed in shutdown gave 3.35 us alone and
  2.59 us with the keepers, and was not kept.
- **Overshoot after a fast recharge of VIN.** A sag to 3.35 V at 1 mA recharged in 0.2 us gave
  3.556 V at tt (static controls, extracted buffer). C1 sat between the amplifier output and VSS,
  so the gate stayed where it was while VIN stepped up 1.65 V, and the pass device's Vsg rose with
  the step. C1 now runs to VIN (C1A direct, C1B through a PMOS switch with its own inverter), so
  the amplifier output and the pass gate ride the step. The same case gives 3.319 V (schematic
  buffer, tt), and 3.315 to 3.332 V over the three corners. The loop is unchanged in AC (VIN and
  VSS are both AC ground), and the line excursion fell from 19.3 to 10.4 mV and PSRR at 100 kHz
  rose from 39.3 to 49.2 dB (ss_cold) as a side effect.
- **Recharge coupled onto the amplifier inputs.** With C1 on VIN, a sag to 3.35 V at 1 mA
  recharged in 0.2 us still peaked at 3.404 V at ff_hot (the blocks extracted). The input pair's
  body was VIN, so its source and well junctions pulled TAIL up with VIN (2.37 to 2.86 V on the
  schematic), and TAIL coupled through each device's Cgs into FB and REF. FB, with a third of the
  capacitance of REF, rose about 40 mV further, so the amplifier shut the pass device, the upper
  power-good comparator saw PGH high and its clamp took the output to 3.04 V, and the loop
  overshot on the way back. The pair now sits in an n-well of its own on TAIL. TAIL then stays
  within 60 mV through the recharge and the same case peaks at 3.353 V (`signoff sim sag`,
  ff_hot, vsag 3.35). The wake-up (2.56 us at ss_cold) and the loop margins (61.4 deg light and
  62.1 deg heavy at worst) still hold, from `signoff sim wake, loop_light, loop_heavy` at the
  three corners. The spread of the output under mismatch at tt widened in the CI run of e21b39a,
  from 3.261 to 3.331 V to 3.256 to 3.340 V (light, 100 uA) and from 3.265 to 3.327 V to 3.260
  to 3.335 V (heavy, 3 mA), still well inside 3.201 to 3.399 V. Which part of it comes from the
  pair's body was not separated.
- **Sags that stay above the lockout.** `make events` on 8f0beac overshoots in 17 of its 54 sags,
  every sag to 3.2 V recharged in 0.2 or 0.5 us among them (3.42 to 3.71 V). A sag to 3.2 V
  leaves the regulator running in dropout, with the amplifier output at 0.30 V and the pass gate
  1.64 V below VIN for 1 mA (a copy of the tt heavy case). When VIN returns, the pass device
  carries far more than the load until the amplifier output, lifted by C1 and its slew, catches
  up, and the output reaches 3.60 V 0.15 us into the recharge. Not mended yet (pending).
- **Floating C1B plate in the light range (checked, not mended).** The plate floats while
  RANGE_HI is low, with the old NMOS switch to VSS as with the PMOS switch to VIN, so the charge it
  brings back at the next hand-over to heavy depends on how far the amplifier output has moved
  since the last one. On VIN the output follows VIN, so line steps no longer move it, but load
  steps still do. A variant of the handover bench with a history, not kept in the project (light
  range at 1 mA, then 10 uA for 20 us, then the hand-over to heavy at 10 uA, C1 on VIN, before the
  supervisor was added) read the plate 0.10 V above VIN at tt and 0.39 V below it at ff_hot at the
  hand-over. The hand-over to heavy then moved the output by 5.5 mV at tt,
  18.7 mV at ss_cold and 52 mV at ff_hot, against 10 mV without the history. Part of the ff_hot
  figure is the light loop still recovering from the 1 mA step. A keeper that holds the plate at
  VIN without loading the amplifier output inside the light loop's band needs some 25 MOhm or
  more; it was not built, and the finding stays on the pending list.
- **Output left charged after a supervisor shutdown.** The VOUT pull-down of the pass device was
  W 0.5 L 20 (about 100 kOhm, a 200 us time constant with 2 nF), so an output at light load stayed
  charged for hundreds of microseconds after VDD18 failed. It is W 2 L 1 (about 2 kOhm), which
  empties the output within 20 us and also speeds the discharge during a sag reset.

## Supervisor

- **Kick that never ended.** The first start-up pull-up of the supervisor's bias was stronger than
  the device that senses the core, so the core sat at about 30 uA with its start node mid-rail. The
  kick is now plain logic from a core copy that charges a ready node (RD), with no ratio to tune.
- **Slow start.** A ratioed kick stopped at about 20 nA, and the core then took about 1 us to reach
  its current, so SUP_OK came 0.98 us after EN. Kicking until RD charges brings it to 0.14 to 0.18 us.
- **VREF check in shutdown.** It drew 0.65 uA from its clamped output node through the source
  resistor. A series switch now opens it in shutdown.
- **Lockout taps high at enable.** With the divider's switch at the bottom, the string's own
  capacitance read the taps 2 to 3 % high for about 1 us. The switch is at the top, and the
  feed-forward MIMs are sized about 2 % low, so the taps read low, never high, while they settle.
- **Slow ramps.** On ramps of 1 V per 10 us the comparator read the lockout 0.05 to 0.1 V outward,
  so a multiplexer picks the 11/32 tap (3.49 V) while VIN counts as low and the 12/32 tap (3.20 V)
  once it is good.
- **HOLD lost in a VDD18 dip.** With 20 ns edges BIAS_EN fell before the latch HF had set, the bias
  stopped and HF collapsed. The biased VDD18 comparator's output (FBAD) was added to the bias
  enable. In the whole circuit this kept the bias running for good once VDD18 had gone, because
  FBAD held the bias and the bias held FBAD: 2.92 uA from VIN at ff_hot, 50 us after VDD18 failed
  with EN high. FBAD now counts only while the bias-free detector still sees VDD18, and the same
  case reads 0.18 uA.
- **Bias-free detector.** A 20-unit PMOS string coupled about 500 fF of gate charge into VDD18 and
  took over 6 us to recover at ss_cold, and a thin-oxide diode under its pull-down moved its
  release to about 1.6 V at ss, -40 C, 5.5 V. Ten units, no diode and a pull-down of L 20 fixed both.
  A MIM from VIN into the detector made a fast VIN ramp flag VDD18 as lost for 3 us, and was removed.
- **VDD18 comparator speed.** A larger mirror slowed dip detection from 0.06 to 0.17 us, so this
  comparator keeps a small mirror and only the lockout's has the larger one.
- **Up-shifter HOLD.** A plain pull-down on the latch fights the set device while a dipping VDD18
  still half drives it. HOLD now cuts the set path with a series device and pulls the other latch
  node low.

## Power-good window and clamp

- **Clamp gate driven by the first stage.** It slewed at 1 uA into a large gate, pulled 2 nF from
  3.6 V down to 1.7 V, and a pushed current made it swing between 3.0 and 3.9 V. The clamp is now
  driven through a chain of current mirrors (gain of about 240) with a limiter at about 50 mA.
- **Clamp on inside the window at ff_hot.** Leakage of the first mirror, multiplied along the chain,
  gave 5 to 8 mA. Equal finger widths in each mirror, a weak pull-up on the second stage and
  100 kOhm on the clamp gate bring it to 40 nA.
- **Relaxation oscillation.** With 2 to 5 mA pushed into the output, the clamp toggled with an
  80 to 260 mV ripple: the hysteresis stepped the clamp at every toggle, and the first stage
  integrated while the chain lagged. The clamp now has its own input devices without hysteresis,
  the window flag keeps a 20 nA hysteresis current, and 60 fF from VOUT lead the clamp path.
- **Kick into PGH when the flag switched.** The flag devices' wells sat on the tail node. Their
  bodies are now on their sources.
- **Offset.** The first units gave 10.9 mV of sigma, which put the clamp's onset as low as 102.6 %.
  W 1 L 4 mirror units and W 3 L 3 pair units give 4.8 mV (20 samples at tt).
- **Clamp pulse at bias start.** The rising tail kicked the high-impedance PGH tap up by about
  150 mV, and the clamp pulled 12 to 20 mA for 0.3 us. The limiter's gate now takes about 1 us to
  come up after the bias.
- **Layout of the divider.** A via of the new PGH link touched the contact head of the unit in the
  next row, which LVS found. Both new links use the first track.

## Sequencer and model (release 2)

- **Supervisor at start-up.** A plain reset on SUP_OK low would add the supervisor's start-up to
  every wake-up. SUP_OK resets the sequencer only once it has been seen high since EN. Bias runs
  from EN, and Ramp waits for the synchronised SUP_OK.
- **Boost cycling.** A recovery on any loss of PG would cycle Boost for good after a wake-up that
  ended on the time-out. The recovery runs only if PG has been high since the last Boost.
- **Illegal state codes in the testbench.** Forcing them needed the state type outside the module,
  so it is in a package, and the RTL is compiled before the testbenches.
- **Model ramp too slow.** Taking the boosted saturated current of the tail, which the sinks limit,
  ramped the model at 4.2 V/us against 5.1 V/us (tt) and 7 against 12 V/us (ff_hot). The current
  is now the smaller of tail and sink, with the sinks following the load.
- **C1 of the light range in the model's block run.** Measured downwards it forward-biased the open
  switch of the heavy capacitor and read the whole 1.07 pF. It was then measured upwards (0.26 pF
  in that design), until C1 moved to VIN (see the floating plate below).
- **The model at ff_hot before the soft start.** Without the soft start, FB was kicked to -0.43 V
  during the release surge at ff_hot, which kept the amplifier saturated longer than the model
  allows, and the light-range wake-up disagreed by 188 %. With the soft start, and before the
  supervisor and the window comparator joined, the same bench gave 9.1 % at ff_hot.
- **Floating plate of C1 in the light range.** With every block of this release the model's light
  wake-up at ff_hot disagreed by 425 % (the clean-clone run of a1557be). A run of the wake_light
  circuit with its internal nodes saved showed that nothing holds the transistors' output down
  after the preload's release: it rises to 3.341 V, the model's to 3.334 V. The transistors' loop
  catches the following fall at 18.5 us (3.282 V) and the model's only after 20 us, so the model's
  final value, the average from 18 to 20 us, was 16 mV lower and its own peak lay outside its band.
  The bottom plate of C1's heavy part floats in the light range. A rising amplifier output lifts it
  until the drain junction of its open switch conducts (0.33 V above VIN at ff_hot), and from there
  the whole C1 counts. A falling output takes the plate along, so only about 0.32 pF counts and the
  gate drive comes back three times faster. The buf deck charged its light copy upwards from an
  operating point with the plate at VIN, so it read the whole C1 (0.96 pF at tt and at ff_hot) for
  both directions. The deck now hands the light copy over from heavy, as the sequencer does, and
  measures C1 on a falling output and the plate's level on a rising one, both at 0.1 uA. The model
  follows the plate, and the light wake-up agrees within 7.7 % at every corner.
- **Follower shift in the light range (not kept).** After the fix above the model's output still
  rises 32 mV less than the transistors' after the preload's release at ff_hot. At the hand-over the
  follower's current falls to its light value and its level shift from 0.72 to 0.61 V, so the
  transistors' gate drive is about 0.1 V higher when the preload leaves. A shift that follows the
  logarithm of the follower current (63 mV per e-fold, read from the transistor run) raised the
  model's peak to 3.328 V, but moved the heavy wake-up at ff_hot from 1.264 to 1.216 us (1.341 us
  on transistors) and the light one to 1.204 us, so it was left out.

## Benches and tools

- **Driver pulses with zero width.** `pulse(0 30m t 10n 10n 0 2u)` makes ngspice take the width as
  the whole run, so the "pulses" were a 30 mA DC load and the light range collapsed. The width is
  now 1 ps.
- **Ideal load on an unpowered output.** A plain current sink pulled VOUT to -0.5 V before EN. The
  load now fades out below 0.2 V, as a real sink does.
- **Time reversal in the co-simulation.** After the bias core changed, vdd18_dip at tt stopped at
  4.108 us with "time reversal in Icarus Shim VPI": ngspice rejected a step just after the
  supervisor's reset and went back past a clock edge that Icarus had already taken. The deck now
  limits the step to 2 ns, and the same run finishes with a 3.299 V peak. The other co-simulated
  decks did not show it in the runs of this change.
- **Two co-simulated sequencers in one run.** ngspice's Icarus bridge refused the second instance
  (mismatched input counts), so each wake-up case has its own deck.
- **Stale netlists.** xschem exits with status 10 and a partial netlist when a cell's symbol lacks a
  pin of its schematic. make now deletes the target on error.
- **Driver pulses after shutdown.** In func the 0.3 nC pulses went on after EN fell and pulled the
  discharged output to -0.3 V. The driver now stops before EN falls, as a real one does.
- **Regulation benches.** reg_light and reg_heavy spent 20 us on each load, and their 180 mismatch
  runs took most of the CI time. At ss_cold and ff_hot the output 8 us after a step is within
  0.5 mV of its value 18 us after it, so each load now lasts 10 us.
- **Neighbour cells in block benches.** xschem comments out the .subckt line of its top cell, and
  signoff restores it only for the cells of the configuration. The block benches wrap each
  neighbour's netlist in a .subckt of their own.
- **DC sweeps of the amplifier.** ngspice's HSPICE mode re-solves every sweep point from scratch,
  and without `.options itl1=1000` some points fell back to gmin stepping and one corner took
  minutes longer.
- **CI time.** The first whole run with the blocks extracted took 32 minutes on a clean clone. The
  regulation benches now take steps of up to 100 ns (the same figures to 0.01 mV at tt, in half
  the time), the amplifier's offset sweep uses 1 mV and then 30 uV steps (39 s at tt instead of
  about 3 minutes, offset 0.04 mV and gain 1 dB from the finer sweep), and the longest benches are
  listed first so that the mismatch samples fill the cores around them.
- **CI time in release 2.** The clean-clone CI run of the supervision took 93 minutes on the CI
  machine, most of it in whole-circuit decks at about 12 s of CPU per simulated microsecond. The
  planted fault on the model's wake-up time reran the model bench's three transistor wake-ups at
  every corner; its row now reads model_time, which stops after the block decks and the model
  (about 1.5 minutes a corner instead of 6). The wake_light row reads the wake_light deck that the
  model bench runs anyway, so the deck no longer runs twice. func covers the same phases in 28 us
  instead of 40 (0.193 % worst against 0.20 %), vref_ramp prints at 20 ns (the same PG count and
  peak to 0.1 mV at tt, 502 s instead of 682 s), and load_step takes steps of up to 10 ns between
  its edges (182.15 against 182.48 mV at tt, 4.3 times faster).
- **Hand runs of a deck.** A run folder's deck rerun by hand gave other figures than the same deck
  under signoff (173.8 against 182.2 mV for load_step at tt): signoff starts ngspice with its own
  .spiceinit (HSPICE compatibility mode among others). Debug copies are run with
  SPICE_USERINIT_DIR pointing at the run's spice folder.
- **Layout of the divider.** 110 units cannot put the 3-unit leg's centroid on a full grid, so the
  array is 3 x 37 with a dummy at the centre unit, and every leg is centred on it.
- **Start of the regulation benches.** reg_light and reg_heavy start from their operating point.
  With the bias core of d47a653 one mismatch sample of reg_heavy at ff_hot solved to the
  supervisor's bias core at zero current, with its one-shot start-up spent (the timer's capacitor
  charged by leakage), so SUP_OK held the regulator off and the output read -0.61 V (mean - 3 sigma
  1.02 V). In the light range the solve fell back from gmin stepping and started the output 0.1 V
  high with the pass gate at VIN, which the loop at 10 uA had not pulled back by the first window
  (3.263 V at ss_cold, 5.5 V in the CI run of e21b39a). A .nodeset on the core's bias node did not
  hold under signoff's HSPICE mode, and an .ic on VOUT railed the amplifier at ss_cold, 3.8 V
  (3.424 V). Both benches now hold the core's bias node at a running level for the operating point
  (.ic) and start the solve from the output at its set value (.nodeset). The zero-current solution
  of the supervisor's core is a finding of its own (pending).

## Bias generator

- **Range switching disturbed the core.** Source-switched output fingers on the core's own gate
  lines kicked VBN by 70 to 150 mV and the core took about 150 ns to recover. The outputs now hang
  on separate distribution lines (VBN2, VBP2), and fingers that are off are tied to VBN2 through
  weak L 20 um devices so that they leave no subthreshold tail.
- **Slow kick on a fast VIN ramp.** At ss_cold the start-up latch waited 1.3 us on a fast VIN ramp.
  MIM capacitors from VIN to SX and from SQ to VSS set the latch's state during the ramp.
- **Start-up at ss_cold.** VBN2 slewing on its own diode took t_bias to 0.63 us. A second kick device
  and a VCASN precharge, both gated by the latch, bring it to 0.47 us.
- **Base currents over the corners.** The beta multiplier's current spreads from 0.72 (ss_cold) to
  1.55 (ff_hot) times its tt value, against a plan of about 25 %. The loop and ground-current rows
  hold with that spread, and ignd_heavy, judged at tt only, reads 188 uA at ff_hot.

## Comparator and level shifters

- **Comparator with its bias off.** A sense node held only by leakage settled mid-rail and its
  inverter drew 20 uA. A series pull-down gated by VREF now holds the second stage low.
- **Offset.** With a 40 um2 pair the sigma was 3.0 mV. The pair is 100 um2 each with larger mirror
  units, for 1.7 mV at tt.
- **Chatter.** The pair's drain followed the first stage's swing and kicked 12 mV into PGT through
  450 kOhm. Cascodes with their gates at VSS and a clamp on the first stage stop it.
- **Down shifter leakage.** A thin-oxide PMOS on VDD18 leaked 206 nA at ff_hot. Both inverters are
  thick-oxide now.

## Sequencer co-simulation

- **Clock counted twice.** The adc_bridge gives X between its thresholds, and Verilog counts both
  0 to X and X to 1 as rising edges, so the steps ran at half their tick counts. The wrapper keeps
  the last known level of each input.
- **Registers unknown before the first clock.** An EN that starts at 0 gives no reset edge. The
  wrapper's inputs start at X, so the first 0 on EN is a reset edge.

## Real-number model and its benches

- **Wake-up benches on a clock edge.** EN and the clock both crossed mid-supply at 1.001 us, and the
  sequencer counted that edge, which is the shortest wake-up an asynchronous EN can get. EN now
  rises 4 ns after an edge, which it misses, so the wake-up waits a tick longer (about 0.12 us) as
  the slowest phase does. The model's testbench uses the same phase.
- **Fault reran the whole model bench.** The boost fault reruns the row on the model's own wake-up
  time at every corner, and that row read the model bench, which also runs three whole-circuit
  wake-ups (about 6 minutes a corner). The row now reads model_time, the same script with
  `--model-only`, which runs the block decks and the model alone (about 1.5 minutes a corner).
  The fault still fails the row, with 3.71 us at ss_cold.
- **Model parameters not read.** Icarus's `$fscanf` leaves a `string` variable empty, so no name
  matched, vvp printed an operand-width error and still exited 0, and the model ran with its typical
  values at every corner. Names are now read into a vector, the model prints how many parameters it
  read, and the model bench fails unless the count is the file's.
- **Gate delay from the wrong block run.** The first gate deck held VOUT at 0 V with the bias on for
  3 us and gave 0.52 us. The ramp start depends on how long the bias and boost have run (boost a
  tick early moved it by 0.12 us), and a plain 1 mA sink pulled the unpowered output below VSS, which
  cost another 0.24 us. The deck now drives the controls with the sequencer's timing from EN, loads
  the output with the wake-up bench's fading sink, and takes the delay to the start of a ramp at the
  boosted slew through the output's 2 V point, which holds the first fast part of the ramp. The
  model then reaches 2 V within 10 ns of the transistors at tt.
- **Settling too slow in the model.** With the 1 mA time constant the model approached its final
  value about 0.1 us late. During the ramp the pass device carries about 11 mA and the load-tracking
  bias speeds the loop, so the heavy-range time constant now follows the pass current between its
  1 mA and 10 mA values. With this and the gate deck above, the model's output stays within 0.06 V
  of the transistors' from 2.3 us on at tt.
- **Deglitch stimulus lost its reach.** The sequencer bench stepped load drops of 20 to 80 mA over
  16 ticks to make comparator runs of 7 and 8 samples. With the block-run values as the model's
  typical parameters the loop supplied those drops before the comparator's delay ran out, and the
  bench failed on its own coverage check. The drops are now 400 mA, beyond the pass device, and step
  in length by one tick. The model's loop current is also held at the pass device's limit, as the
  amplifier saturates there, so a drop no longer winds it up.

- **On-resistance from a forced gate drive.** The first pass deck held the amplifier output at
  0.3 V with a source and enabled one segment at a time with 0.1 V across. The segments' sum gave
  7.7 Ohm, 77 mV at 10 mA at ss_cold, against the dropout bench's 99 mV: the follower's current, and
  with it the gate's floor, follows the load, and the forced output left out the amplifier's own
  limit (0.34 V at ss_cold). The deck now runs the regulator in dropout at VIN 3.3 V, every segment
  at 10 mA and seg0 in the light range at 1 mA, and the model scales the heavy conductance with the
  enabled width. At ss_cold it gives 94 mV at 10 mA.
- **Wake-up limit on the wrong signal.** The sequencer bench first held PG to 3 us after EN. The
  model met it by 80 ns, but in the transistor wake-up at tt PG rises about 3.1 us after EN, because
  it follows the settled output through the comparator's delay, its synchroniser and Settle. The
  specification's limit is on the output, so the bench now holds VOUT within 2 % of its final value
  from 3 us after EN on, and checks only that PG rises with the output in regulation.

## Crossings

`make crossings` ran each block's shortest bench, with the loop and wake-up benches, at six
crossings of the specification's ranges (doc/crossings.txt). Every row held except these:
- **Bias start-up on a slow ramp, cold, 5.5 V.** The start bench's 100 us VIN ramp case reads
  3.67 us at ss, -40 C, 5.5 V. The core runs early (2.6 uA at 2.7 V), but at -40 C its current
  still rises by 11 % between 4.95 and 5.5 V, and the case compares it with the current at 5.5 V.
  It stays on the pending list. Three attempts on the core's mirror, each run at that crossing:
  1. PMOS mirror W 10 L 4: 2.14 us;
  2. NMOS pair W 8 L 4: 3.46 us;
  3. PMOS mirror W 20 L 8: 2.12 us, with the step start-up slowed from 0.11 to 0.71 us.
  Longer PMOS halved the miss and then stopped helping, so the rest of the rise is likely in the
  output fingers, whose drains follow VIN through the amplifier's diode load (not run). None was
  kept.
- **Heavy configuration at 10 uA.** 12 to 22 deg, as at the three corners (pending).
- **Light wake-up at ss, 125 C, 3.8 V, res and cap low.** wake_light at the six crossings, each at
  125 C and 3.8 V, gave 1.37 to 1.96 us at five of them and 6.78 us at ss_rc_low. A copy of that
  run with the inner nodes saved, run to 40 us, showed the cause. After the hand-over to light the
  pass gate sat about 0.37 V below its 10 uA level, since the loop was still recovering from the
  hand-over's 45 mV dip, and then the preload's 0.2 mA left in one step. The output rose to
  3.348 V, the pass device went off, and the light loop, whose speed falls with the pass current,
  took about 20 us to settle: the output was down at 3.284 V in the bench's final window (18 to
  20 us), so the peak lay 1 mV outside the 2 % band around it. A step of the preload is a load
  release that this loop cannot follow at 10 uA, whatever the margin of one crossing.
  Fix: the preload fades instead of stepping off. After its hold, a first-order sigma-delta in the
  sequencer switches it at a duty that loses 1/16 of itself each tick, a time constant of 2 us,
  and the loop follows the decay. Copies of the same run with the sequencer changed:
  1. preload held on: the output peaks at 3.333 V after the hand-over (the hand-over's own
     overshoot) and stays within 3.293 to 3.333 V after it;
  2. fade by 1/16 a tick: 1.31 us, the same 3.333 V peak, final window 3.300 V against 3.298 V at
     30 us;
  3. fade by 1/8 a tick: 1.31 us, final window 3.295 V.
  The 1/16 fade was kept. During the fade the pulses ripple the output by up to about 12 mV peak to
  peak, since one tick of 0.2 mA is 12.5 mV on 2 nF. `make wake_light_grid` (doc/wake_light_grid.txt)
  runs the light wake-up at 10 uA, 100 uA and 1 mA at 3.8 and 5.5 V, -40 and 125 C, with the
  three corners and the crossings ss_rc_low and ff_rc_high: all 60 cases take 1.25 to 2.42 us, the
  slowest at ff, -40 C, 3.8 V with high resistance and capacitance (run on 3388745).
- **Amplifier gain at ff and 5.5 V.** 56.4 dB at 27 C, a stretch row, as at ff_hot (pending).
