Design review
=============

The plan was reviewed against the specification before any design work, by hand calculation from
the kit's device models, hunting ordinary operation, limits and mode changes, and the budgets. A
second review of the plan added the cases marked R2. Each fault found is listed with the fix taken
and the row or run of this project that covers it.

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
     - Own row ``pg_glitch`` in ``func``
   * - Heavy range at 10 uA just after a hand-over: the inner crossover falls below the outer one
       and the margin is near 30 deg.
     - medium
     - Load-tracking bias, and a switched 0.5 mA preload (below, R2 case 2) while the heavy loop
       may see a light load.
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
     - The sequencer switches a 0.5 mA preload onto VOUT from the ramp until the wake-up ends,
       and in the light range until ``range_hi`` has fallen. The light-range wake-up is timed at
       10 uA to the last entry into the 2 % band.
     - Own row ``wake_light``
   * - R2 case 3. After RANGE rises the segments are added over about 1.1 us, and a 10 mA load
       applied at once collapses the output.
     - medium
     - The datasheet limits the load to 1 mA until 12 ticks after RANGE rises (the hand-over ends
       within 10 ticks of the synchronized RANGE). ``func`` applies 10 mA exactly 12 ticks after
       RANGE rises.
     - ``function_typical``, ``function``
