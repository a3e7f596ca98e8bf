# Insera datasheet

Insera is a 3.3 V linear regulator for the floating high-side supply of a half-bridge gate driver.
It runs from the bootstrap capacitor, between VIN and the switch node VSS, and supplies the
high-side driver and its 2 nF of decoupling. In shutdown it draws leakage only and holds its
output at VSS. When EN rises it reaches a regulated output in 1.3 to 2.3 us in either load range,
so the driver is ready before its first edge.

The pass device is a g5v0d10v5 PMOS of 2000 um at L 0.5 um in five binary-weighted segments
(125, 125, 250, 500 and 1000 um). The light range uses the first segment and lower amplifier
currents. The heavy range uses all five. An error amplifier (PMOS-input folded cascode) drives the
pass gate through a PMOS source follower, and the loop is compensated by indirect feedback into the
source of the output-side cascode. The amplifier and follower currents follow the load.

All figures here are from the schematic (ngspice 45, sky130A models), from the run of
`signoff run signoff/insera.toml` through `.ci/run` on commit a1bbb6b, or from `signoff sim` of the
bench named where a row does not cover it. No layout is drawn yet.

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
| PG | 1.8 V output | power good: low until wake-up is done, deglitched over 8 clocks |

## Operation

One clock tick is 125 ns. Wake-up always runs in the heavy configuration, and the light range is
then reached by the ordinary hand-over.

| Step | Ticks | Action |
|---|---|---|
| Bias | 5 from EN | the bias starts with EN itself, then boost and range_hi rise |
| Ramp | 1 | the pass gate is released and the first segment joins, with a 0.2 mA preload on VOUT |
| Segments | 4 | the other four segments join, one a tick |
| Boost | until the comparator trips, then 2 more (24 at most) | the amplifier tail and follower run at their boosted currents |
| Settle | 4 | boost falls |
| On | | PG follows the comparator, and a light RANGE starts the hand-over |

- The amplifier output is held at VIN until the pass gate is released. The output then ramps under
  the amplifier's control at about 5 V/us (Cc with the boosted tail) instead of jumping with a
  gate already at its rail.
- Hand-over to light removes segments four to one, 4 ticks apart, then lowers range_hi on the next
  tick. Hand-over to heavy raises range_hi, waits 2 ticks and adds segments one to four, 4 ticks
  apart. The steps are spaced so that the loop can walk the pass gate to each new width, since the
  amplifier slews the gate at under 1 V/us at light loads.
- The 0.2 mA preload is on from Ramp to the end of wake-up, and in a light wake-up until two ticks
  after range_hi falls. Hand-overs from On run without it, because switching it moves the output
  by more than the segment steps do.
- PG falls only after the comparator has stayed low for 8 ticks, so a gate-driver pulse does not
  clear it. The comparator trips at 93 % of the output and rises again near 95 %.
- EN low resets the sequencer at once, ties the pass gate to VIN, opens the divider and pulls VOUT
  to VSS through about 100 kOhm.

### Load rules

- In the light range the load must stay within 1 mA.
- After RANGE rises the load must stay within 1 mA for 20 ticks (2.5 us). The hand-over normally
  ends 17 ticks after the pin, when seg4 joins. If RANGE rises during a hand-over to light, that one
  finishes first, and the load must stay within 1 mA until seg4 has joined.
- Before RANGE falls the load must already be within 1 mA.

## Characteristics

Worst figure over tt (5.0 V, 27 C), ss_cold (ss, 3.8 V, -40 C, high R and C) and ff_hot (ff, 5.5 V,
125 C, low R and C) unless a corner is named. Load capacitance 2 nF. The amplifier, buffer,
compensation capacitor and divider are simulated from their extracted layouts, the rest from
schematics. Every figure comes from `make signoff` on commit 13e60f6.

| Parameter | Conditions | Figure | Limit | Bench |
|---|---|---|---|---|
| Output voltage | light, 10 uA to 1 mA, VIN 3.8 and 5.5 V | 3.292 to 3.299 V | 3.201 to 3.399 V | reg_light |
| Output voltage | heavy, 0.5 to 10 mA, VIN 3.8 and 5.5 V | 3.292 to 3.299 V | 3.201 to 3.399 V | reg_heavy |
| Output voltage, mismatch | light, 100 uA, mean +-3 sigma of 30 samples, each corner | 3.262 to 3.332 V | 3.201 to 3.399 V | reg_light |
| Output voltage, mismatch | heavy, 3 mA, mean +-3 sigma of 30 samples, each corner | 3.267 to 3.326 V | 3.201 to 3.399 V | reg_heavy |
| Phase margin | light, 10 uA, 100 uA, 1 mA | 58.5 deg | at least 45 deg | loop_light |
| Phase margin | heavy, 0.5, 3, 10 mA | 60.7 deg | at least 45 deg | loop_heavy |
| Undershoot | heavy, 0.5 to 10 mA in 100 ns | 196 mV | at most 450 mV | load_step |
| Wake-up time | EN to within 2 %, heavy, 1 mA | 2.36 us | at most 3.0 us | wake |
| Wake-up time | EN to within 2 %, light, 10 uA | 2.33 us | | wake_light |
| Wake-up time | from a 2.5 V pre-charged output, heavy, 1 mA | 2.40 us | | wake_precharged |
| Wake-up peak | from a 2.5 V pre-charged output, heavy, 1 mA | 3.64 V (ff_hot) | | wake_precharged |
| Hand-over excursion | either way, 10 uA, 300 uA, 1 mA | 27.5 mV | | handover |
| Dropout | 10 mA, output 1 % low, ss_cold | 99 mV | at most 350 mV | dropout |
| Ground current | light, no load, tt | 15.0 uA | at most 40 uA | iq |
| Ground current | heavy, 0.5 mA, tt | 120 uA | at most 150 uA | iq |
| Shutdown current | ff_hot | 0.19 uA | at most 2 uA | shdn |
| Output in shutdown | unloaded, ff_hot | 15 mV | | shdn |
| Bias start-up | to 90 % of its current | 0.47 us | at most 1.0 us | start |
| Line transient | VIN 4 to 5.5 V in 10 us, both ranges | 19.3 mV | at most 60 mV (stretch) | line |
| PSRR | 100 kHz, heavy, 3 mA | 39.3 dB | at least 30 dB (stretch) | psrr |
| Power-good trip | falling, against 93 % of 3.3 V at the tap | -1.1 mV | | pgcomp_check |

## Plots

These PNG files are made by `doc/plots.py` from the runs of `make plots`.

![Wake-up](wake_tt.png)

![Load step](load_step_tt.png)

![Loop gain](loop_heavy_tt.png)

## Layout

The error amplifier, buffer, compensation capacitor and divider are drawn by one Magic script each
(layout/), from the kit's device generators. The PNG files are made by `doc/layout_plots.py`
(`make layout_plots`). The regulator's rows are simulated with their
extracted netlists (capacitance only), and the bias, pass device, comparator and level shifters as
schematics.

| Block | Area | Matching |
|---|---|---|
| insera_ea | 11,160 um2 | input pair in two rows ABBA over BAAB, load, tail and sink mirrors interdigitated, dummies at every row end, PMOS and NMOS guard rings |
| insera_buf | 3,770 um2 | follower mirror in one row, dummy A B B A dummy, follower in its own well on DRV |
| insera_cc | 4,340 um2 | eight 11 x 11 um MIM units ringed by 16 dummies, bottom plates on VOUT |
| insera_div | 2,550 um2 | 110 units in three rows with end dummies, each leg centred on the array's centre unit |

![Error amplifier](layout_ea.png)

![Buffer](layout_buf.png)

![Compensation capacitor](layout_cc.png)

![Divider](layout_div.png)

## Limits of this release

- The output sits 1 to 8 mV below 3.3 V over line, load and corners.
- In the heavy configuration at 10 uA the loop margin is 17 to 21 deg. The heavy range is specified
  from 0.5 mA, the preload covers the wake-up, and a hand-over at 10 uA moves the output by 22 mV
  or less.
- A wake-up from a 2.5 V pre-charged output peaks at 3.64 V at ff_hot.
- The amplifier's DC gain is 54 dB at ff_hot (73 dB at tt), where the output-side load cascode
  leaves saturation.
