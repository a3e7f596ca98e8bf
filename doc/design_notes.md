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
  causes. The ramp ran at about 10 V/us instead of 5 V/us.
- **Cascoded load mirror tried.** A wide-swing PMOS cascode on the amplifier load removed most of
  the systematic offset at light load, but the heavy-range margin at 10 mA fell from 83 deg to
  17 deg (a pole at the cascode source with the fixed VCASP at high current). The simple mirror was
  kept. The output sits 15 to 35 mV below 3.3 V at tt from the mirror's drain-voltage difference.
- **Heavy range at 10 uA.** At 10 uA in the heavy configuration the outer crossover (tail of 1 uA)
  lies above the inner one (gm of the pass device about 0.25 mS with C1 of 1 pF), and the margin
  is 23 to 29 deg. The heavy range is specified from 0.5 mA. The sequencer switches a 0.5 mA
  preload on during wake-up and hand-overs, the only times the heavy loop can meet a light load.
  The static row stays a listed miss.
- **Pull-down out of the model range.** The first VOUT pull-down used L 40 um, beyond the largest
  g5v0d10v5 bin (L 20 um). It is W 0.5 um and L 20 um.

## Benches and tools

- **Driver pulses with zero width.** `pulse(0 30m t 10n 10n 0 2u)` makes ngspice take the width as
  the whole run, so the "pulses" were a 30 mA DC load and the light range collapsed. The width is
  now 1 ps.
- **Ideal load on an unpowered output.** A plain current sink pulled VOUT to -0.5 V before EN. The
  load now fades out below 0.2 V, as a real sink does.
- **Two co-simulated sequencers in one run.** ngspice's Icarus bridge refused the second instance
  (mismatched input counts), so each wake-up case has its own deck.
- **Stale netlists.** xschem exits with status 10 and a partial netlist when a cell's symbol lacks a
  pin of its schematic. make now deletes the target on error.
