# Input pair layout

The input pair is drawn as one sg13_lv_pmos row of 26 fingers, 8 um by 0.3 um, in a common NWell tied to the tail. The drawing is `layout/input_pair.py`, run by `make layout LEAVES=input_pair`, and the cell measures 22.1 x 9.9 um (218 um2). The schematic is unchanged.

## Floor plan

- Fingers pair up into units of two that share a drain strip. The twelve units are ordered ABBA ABBA ABBA, where A is `xm1` (gate `inp`, drain `d1`) and B is `xm2` (gate `inn`, drain `d2`). Each half has six units, and both centroids fall on the middle strip of the row.
- One dummy finger sits at each end. Its gate is contacted at both ends and tied in Metal1 to the outer source strip, so it is on the tail with its source and drain. LVS drops it as a shorted device.
- A units take their gates at the top of the row and B units at the bottom. Each unit has a poly bar over both fingers, two contacts, a Metal1 pad and two vias to a Metal2 gate track. The `inp` track above the row and the `inn` track below it have the same span.
- Metal2 tracks over the row carry `d1` (2 um below the top of the active), `tail` (middle) and `d2` (2 um above the bottom), so the routing mirrors about the row's middle with `inp`/`inn` and `d1`/`d2` exchanged. Every drain strip has a two-via stack to its track, and every source strip one to the tail track, which is tapped at mid-height on all strips.
- An ntap1 of 1 x 8 um on each side of the row ties the NWell to the tail through the tail track. Each pin is the whole of its Metal2 track.

No shield is drawn. The only wires of other nets near `inp` are the pair's own drains and tail, which are in the extraction below.

## Extracted capacitance

From `signoff run signoff/input_pair.toml` (Magic, parasitics "c", `build/signoff/input_pair/netlists/input_pair.spice`). The total wiring capacitance (`input_pair.wiring_fF`) is 34.3 fF. Each net's total is the sum of its coupling terms.

| Net | Total (fF) | Largest terms (fF) |
|---|---|---|
| inp | 8.68 | tail 4.61, d1 2.00, substrate 1.68 |
| inn | 8.61 | tail 4.53, d2 2.01, substrate 1.65 |
| d1 | 11.09 | tail 8.24, inp 2.00, d2 0.57 |
| d2 | 11.09 | tail 8.24, inn 2.01, d1 0.57 |
| tail | 25.62 | d1 8.24, d2 8.24, inp 4.61, inn 4.53 |

Most of the drain capacitance is the sidewall coupling between the PCell's full-length Metal1 strips, drain to neighbouring source, which any finger layout of this device carries. The `d1` and `d2` totals agree to 0.3 aF. The gates differ by 0.08 fF to the tail, because the end fingers are A fingers next to the dummies. That is well under 0.1 % of the gate capacitance.

## Results

Every figure below is from `charge_amp_loop` (worst phase margin over both ranges and 0 and 10 pF source capacitance), with the other leaves as schematics. Extracted figures come from `signoff run signoff/input_pair.toml -j 2`. Schematic figures come from `signoff sim signoff/input_pair.toml charge_amp_loop --corner tt,slow_cold,fast_hot --schematic -j 2`.

| Corner | Extracted (deg) | Schematic (deg) | Worst case |
|---|---|---|---|
| tt | 50.63 | 50.73 | range B, 0 pF, 67 MHz |
| slow_cold | 51.78 | 51.85 | range B, 0 pF, 78 MHz |
| fast_hot | 50.65 | 50.76 | range B, 0 pF, 60 MHz |

The specification's minimum is 45 deg. The extracted pair costs about 0.1 deg at every corner. The same sign-off run gives DRC with no violation (KLayout deck, without density and antenna rules), LVS with 2 devices and 5 ports matched, and SIGNOFF PASS.

Not run with the extracted pair: the whole-loop benches (the four error benches, `function`) and mismatch sampling.

## Design failures

- The first dummy ties bridged both source strips beside each dummy in Metal1 at the gate-pad level. That put tail metal 0.18 um from the end A units' gate pads only, and `inp` carried 0.18 fF more to the tail than `inn`. The ties now reach the outer strip only, and the difference is 0.08 fF.
