Design review
=============

The plan was reviewed against the specification before any design work, by hand calculation from
the kit's device models, hunting ordinary operation, limits and mode changes, and the budgets. A
second review of the plan added the cases marked R2, and a review of the first built circuit the
cases marked R3. A review of the first release, which ran it in cases that no bench covered, added
the cases marked R4, and a review of the plan for supervision before its design the cases marked R5.
Runs of the second release at crossings, under mismatch and against its documents added the cases
marked R6.
Each fault found is listed with the fix taken and the row or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Heavy range at 10 mA: with Cc of 5 pF and a small fixed C1, the inner loop (VOUT, Cc, CX,
       cascode, amplifier output, follower, pass device) crosses over near 130 MHz, far above the
       CX and follower poles, so it oscillates near 20 MHz where a probe at FB cannot see it.
     - high
     - Cc of 2 pF, C1 switched by range (0.2 pF light, 1 pF heavy), amplifier and follower
       currents that follow the load through sense fingers on the pass segments, and the loop
       broken between DRV and PGATE, where every loop passes.
     - ``pm_light`` and ``pm_heavy`` at every corner and load (``loop_light``, ``loop_heavy``)
   * - Heavy range: FB sees about 280 kOhm and 0.2 to 0.4 pF, a pole near the crossover.
     - high
     - Feed-forward MIM from VOUT to FB in ``insera_div``.
     - ``pm_light``, ``pm_heavy`` with the real divider
   * - Wake-up at ss_cold in the light range: seg0 alone ramps the output slowly and boost ends
       on a fixed tick, so the output settles in about 15 us.
     - high
     - ``bias_en`` is EN itself, wake-up always runs in the heavy configuration, boost lasts until
       the comparator trips plus 2 ticks (24-tick time-out), and the light range is reached by the
       ordinary hand-over.
     - ``wakeup`` at every corner, own row ``wake_light``
   * - Wake-up from a 2.5 V pre-charged output: a wide segment joining at full overdrive lifts the
       output to about 4.5 V.
     - high
     - Binary-weighted segments (each enable at most doubles the width), boosted follower current.
     - Own rows ``wake_precharged`` and ``wake_precharged_peak``
   * - A 0.5 nC driver pulse dips the output below the 93 % trip and PG toggles at the switching
       rate.
     - medium
     - PG falls only after 8 ticks of a low comparator.
     - Own row ``pg_glitch`` in ``func``, and ``sequencer_bench``, whose testbench counts the low
       samples before PG falls (planted fault ``pg_filter_short``)
   * - Heavy range at 10 uA just after a hand-over: the inner crossover falls below the outer one
       and the margin is near 30 deg.
     - medium
     - Load-tracking bias, and a switched preload (below, R2 case 2) while the heavy loop may see
       a light load during the wake-up.
     - Own row ``pm_heavy_light_loads`` (static, without the preload)
   * - VIN ramps with VDD18 missing or late: both pull-downs of a level shifter are off and the
       latch may settle high, so the regulator turns on with no EN.
     - medium
     - Every shifted control is active high with a safe low state, and each up-shifter has a weak
       pull-down in the VIN domain.
     - Own rows ``vdd18_missing_current``, ``vdd18_late_current``, ``vdd18_missing_output``
   * - R2 case 1. In shutdown the pass device's leakage charges an unloaded 2 nF output towards
       VIN, stressing the driver, and the next wake-up starts far above 3.3 V.
     - high
     - A long NMOS (about 100 kOhm) holds VOUT at VSS while the pass gate is tied (GATE_EN low).
       The shutdown bench leaves VOUT unloaded.
     - Own row ``vout_shutdown`` (``shdn``)
   * - R2 case 2. A light-range wake-up at 10 uA runs the heavy loop at a very light load with
       about 18 deg of margin, and the output rings for microseconds.
     - high
     - The sequencer switches a preload onto VOUT from the ramp until the wake-up ends, and in
       the light range until ``range_hi`` has fallen. It was 0.5 mA and is 0.2 mA since its
       release overshot in the light range (design notes). The light-range wake-up is timed at
       10 uA to the last entry into the 2 % band.
     - Own row ``wake_light``
   * - R2 case 3. After RANGE rises the segments are added over about 1.1 us, and a 10 mA load
       applied at once collapses the output.
     - medium
     - The datasheet limits the load to 1 mA until the hand-over has ended, 20 ticks after RANGE
       rises since the steps were spaced (R3 case 6). ``func`` applies 10 mA exactly 20 ticks after
       RANGE rises.
     - ``function_typical``, ``function``
   * - R3 case 1. The light-range output spread under mismatch is 24 mV (sigma), 19 mV inside the
       limit at tt and never run at the extreme corners. The load mirror and the sinks carry 5 to 6
       times the gm of each input device.
     - high
     - Tail mirror 2:1 (boost fingers halved, so the boosted tail stays at 9 uA), input pair
       W 40 L 2. The sigma is 10.5 mV at tt with the blocks extracted.
     - ``vout_light_mismatch``, own rows ``vout_light_mismatch_corners`` and
       ``vout_heavy_mismatch_corners`` (30 samples at ss_cold and ff_hot)
   * - R3 case 2. A wake-up from a 2.5 V pre-charged output peaks at 3.53 V at ff_hot.
     - medium
     - The amplifier output leaves VIN at the boosted slew and passes the pass device's threshold
       at that rate, so the gate undershoots before the inner loop can stop it. The amplifier's
       reference now passes a soft start (``insera_ss``), and the loop meets a charged output
       closed. The row's limit is now 3.40 V, from 2.5 V and from 3.0 V. The wake-up time at
       ss_cold (3.85 us from 3.0 V) then came from the power-good comparators, whose tails
       climbed back from below VSS after the divider closed and pulled PGT through the input
       pair; a keeper from VOUT holds each tail up in shutdown, and the case takes 2.40 us.
     - Own rows ``wake_precharged`` and ``wake_precharged_peak`` (2.5 and 3.0 V, every corner)
   * - R3 case 3. The power-good comparator's output is high for 0.34 us while its bias starts,
       hidden only by the sequencer's timing.
     - medium
     - The second stage's pull-up reaches the bias line through an RC of about 0.2 us, so it
       starts after the first stage has settled.
     - Own row ``pgcomp_start_low`` (``pgcomp_start``, every corner)
   * - R3 case 4. The shutdown step of ``func`` is measured but not judged.
     - low
     - ``func`` prints PG 0.5 us after EN falls and the output 3.9 us after, discharged by the
       10 mA load. The driver pulses stop before EN falls.
     - Own rows ``func_shutdown_pg`` and ``func_shutdown_vout``
   * - R3 case 5. Four block benches run in no configuration.
     - low
     - Each has a row in ``signoff/insera.toml``: bias settling after a range step, up-shifter
       delay, comparator trip and the co-simulated hand-over time.
     - Own rows ``bias_range_settle``, ``lsup_delay_rise``, ``lsup_delay_fall``, ``pgcomp_trip``,
       ``seq_handover_time``
   * - R3 case 6. Each hand-over to light dips the output by 104 mV at 300 uA. The segments left
       a tick apart faster than the amplifier can slew the pass gate, and the preload switched in
       at the same tick.
     - high
     - Segment steps 4 ticks apart and no preload in hand-overs from On. The datasheet holds the
       load within 1 mA for 20 ticks after RANGE rises, and ``func`` applies 10 mA there.
     - Own rows ``handover_to_light`` and ``handover_to_heavy`` (10 uA, 300 uA, 1 mA, every
       corner, at most 50 mV)
   * - R3 case 7. The Makefile leaves configurations named ``scratch_*`` out of CI.
     - low
     - Every configuration in ``signoff/`` is run. Scratch configurations stay out of the
       repository.
     - ``make signoff``
   * - R4 case 1. EN high while the bootstrap capacitor is still empty, VIN then rising from 0 to
       5 V in 0.5 us. The sequencer never sees VIN, so bias, gate release and every segment arrive
       with VIN: the output reaches 4.92 V at tt, 5.36 V at ff_hot, and PG rises at 4.1 V.
     - high
     - ``insera_sup`` with a VIN lockout (3.50 V rising, 3.15 V falling) into the sequencer through
       SUP_OK. Ramp waits for it.
     - Own rows ``en_before_vin_peak``, ``en_before_vin_pg``, ``sup_vin_rise``, ``sup_vin_fall``;
       ``make events`` with 0.2 and 0.5 us edges
   * - R4 case 2. At 1 mA VIN sags to 3.0 V and is recharged to 5 V: 3.58 V with a 0.5 us edge. The
       gate sits at its floor in dropout and slews back at the unboosted rate.
     - high
     - A sag below the lockout resets the sequencer and wakes it again. A loss of PG while On runs
       Boost and Settle again. C1 returns to VIN, so the amplifier output and the pass gate ride the
       recharge. The upper threshold's clamp bounds what is left.
     - Own rows ``sag_peak`` and ``sag_pg`` (3.0 and 3.35 V, 0.2 us); ``make events`` over 3.0,
       3.2 and 3.35 V, 0.2, 0.5 and 10 us and both ranges
   * - R4 case 3. VDD18 falls while EN is high. Every up-shifter holds its last state, so the
       regulator runs with no control (74 uA from VIN at tt, 99 uA at ff_hot).
     - medium
     - A VDD18 check in ``insera_sup`` joins SUP_OK and drives HOLD, which forces every up-shifter
       low in either latch state. A bias-free detector keeps HOLD once VDD18 has gone, and the
       output pull-down empties the output.
     - Own rows ``vdd18_lost_current``, ``vdd18_lost_output``, ``lsup_hold_time``,
       ``sup_shutdown_current``
   * - R4 case 4. The model is compared at one point only. The light-range wake-up at 10 uA gives
       1.20 us in the model and 2.68 us on the transistors at ff_hot.
     - high
     - The model now describes the amplifier's saturated output current, C1 and Cc, the follower's
       one-sided slew, the pass device's measured characteristic, the preload and the soft start,
       so the light wake-up's heavy loop and the preload release follow from them. In the light
       range the bottom plate of the heavy part of C1 floats, so the whole C1 loads a rising
       amplifier output and a third of it a falling one; the model takes both from a block run.
     - Own rows ``model_wakeup_light`` and ``model_precharged_peak`` (every corner)
   * - R4 case 5. The sequencer's registers reset only while EN is low, and On never rewrites the
       segment word, so an upset or a VDD18 start with EN high can leave a stuck configuration.
     - medium
     - SUP_OK resets the sequencer. The segment word is rewritten from range_hi on every tick of
       On, Boost and Settle, and unused state codes return to Off. The datasheet requires EN low
       while VDD18 rises.
     - ``sequencer_bench`` and the directed test, with every illegal state forced, the segment
       word upset in each range and SUP_OK dropped in every state
   * - R4 case 6. The light-range wake-up at 10 uA takes 2.68 us at ff_hot, against 1.16 us at
       1 mA, as the output dips to the 2 % band's edge 1.4 us after the ramp.
     - low
     - Covered by the soft start and the model repair (R4 case 4). The row keeps its margin.
     - Own row ``wake_light``
   * - R4 case 7. RANGE high at 10 uA: after PG rises the preload's release lifts the output to
       3.333 V, which the load takes 12 us to pull back.
     - low
     - The clamp bounds the peak above 105 %. The heavy configuration's margin at light loads is a
       separate row, still open.
     - Own rows ``pm_heavy_light_loads`` (pending), ``pgcomp_clamp_current``
   * - R5 case 1. Ramp waiting for a lockout comparator built like the power-good comparator (bias,
       hold RC, comparator, synchroniser, divider settling) moves the ss_cold wake-up from 2.42 us
       to 3.2 to 3.6 us.
     - high
     - SUP_OK is held low by a bias-ready signal rather than an RC, the VIN divider has
       feed-forward capacitors, and SUP_OK is valid about 0.15 us after EN.
     - Own row ``sup_delay`` (at most 0.5 us), ``wakeup``
   * - R5 case 2. Sags that bottom between the lockout's falling threshold and the dropout point
       leave the loop saturated with no reset.
     - high
     - Recovery Boost on a loss of PG, C1 on VIN, the clamp.
     - Own rows ``sag_peak`` and ``sag_pg`` at 3.35 V; ``make events`` at 3.2 V
   * - R5 case 3. A VDD18 dip to 0.9 V for 0.5 us at 10 mA: forcing the up-shifters low while the
       sequencer stays in On collapses the output, keeps PG high and then releases every control
       together. A 1.0 V threshold is also below the level where the up-shifters still switch.
     - high
     - The VDD18 check (1.37 V falling, 1.53 V rising) joins SUP_OK, which resets the sequencer, and
       its rising side waits at least 4 ticks.
     - Own rows ``vdd18_dip_peak``, ``vdd18_dip_recovered``, ``sup_vdd18_fall``,
       ``sup_vdd18_rise``, ``sup_vdd18_delay``, ``sup_dip_hold``
   * - R5 case 4. VREF still ramping or open: the lockout and power good both scale with VREF, so
       at 0.6 V the output regulates to 1.65 V with PG high from about 1.2 V, and at 0 V the
       comparator's start-up hold is off.
     - high
     - A VREF check inside SUP_OK whose threshold (about 0.9 V) comes from the supervisor's bias
       current in a matched res_high_po.
     - Own rows ``vref_ramp_pg`` (PG judged against 2.75 VREF) and ``vref_open_pg``
   * - R6 case 1. Light wake-up at 10 uA, 125 C, 3.8 V: 7.4 us; REF rode on TAIL, the follower's
       Vsg stepped, and the preload's step release outran the light loop.
     - high
     - Stiffer soft start; follower halves; preload fades over 2 us.
     - Own row ``wake_light_hot_low_input``; ``make wake_light_grid``
   * - R6 case 2. Heavy wake-up at ss_cold under mismatch: mean + 3 sigma 3.76 us.
     - high
     - Sinks above the boosted tail, bias core in four-unit groups, sink line kicked, power-good
       pair's well on VIN.
     - Own row ``wakeup_mismatch``
   * - R6 case 3. Datasheet and README: shutdown current, clamp current and shutdown entry, light
       ground current and hand-over figures stated beyond their runs.
     - medium
     - Restated with their conditions; iq starts settled.
     - ``iq``, ``handover``, ``wakeup_mismatch``
