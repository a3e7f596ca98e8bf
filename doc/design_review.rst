Design review
=============

The plan was reviewed against the specification before any design work, by hand calculation from
the kit's device models, hunting ordinary operation, limits and mode changes, and the budgets. A
second review of the plan added the cases marked R2, and a review of the first built circuit the
cases marked R3. Each fault found is listed with the fix taken and the row or run of this project
that covers it.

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
     - FB lags the boosted ramp where the feed-forward capacitor does not match the FB node
       capacitance. It was enlarged with the input pair (133 fF). The peak is 3.64 V at ff_hot with
       the blocks extracted. Three attempts are recorded in the pending list, and the row stays
       there.
     - Own rows ``wake_precharged`` and ``wake_precharged_peak``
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
