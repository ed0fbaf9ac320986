# Drawn core

The three leaves whose matching and coupling set the loop gain are drawn: the charge amplifier's input pair, the feedback bank and the demodulator. Each is drawn from the kit's PCells by its own klayout.db script under `layout/` (`make layout` writes build/gds, `make pictures` the PNGs in doc). Magic extracts each one, netgen matches it against its schematic, and every whole-loop bench of `signoff/atalockin.toml` runs on the three extracted netlists at every corner, with the other blocks as schematics. The top level's wire estimates (20 fF on IIN and VOUT, 10 fF on each folding node) stay in the schematics, because the wiring between the blocks is not drawn.

| Leaf | Size | Configuration | Row | Planted fault |
|---|---|---|---|---|
| `input_pair` | 22.1 x 9.9 um | `signoff/input_pair.toml` | charge-amplifier phase margin (`charge_amp_loop`) | |
| `cf_bank` | 39,428 um2 | `signoff/cf_bank.toml` | feedback accuracy (`bank_feedback`) | `c1_bottom_plates_on_ground` |
| `demodulator` | 81.2 x 137.1 um | `signoff/demodulator.toml` | range-A loop error (`error_a_res`) | |

The leaf configurations list only their own leaf with its layout and take the other leaves as schematics through `[spice] include`.

## Review of the drawn core

| Item | Choice | Reason | Run that covers it |
|---|---|---|---|
| Pair matching | ABBA in one row of 26 fingers, a dummy at each end, wells on the tail | both halves share the centroid | `signoff run signoff/input_pair.toml` |
| Pair routing | Metal2 tracks mirrored about the row's middle | `inp`/`inn` and `d1`/`d2` equal within 0.08 fF | same run, pex |
| Bank matching | 4 x 4 common centroid, C1 on the centre diagonal, 20 dummies on vss, ptap1 ring | gradients reach C1 and C7 alike | `signoff run signoff/cf_bank.toml` |
| IIN shielding | TopMetal1 spine between grounded shields over a vss Metal5 sheet, grounded U around each C1 unit | IIN sees ground wherever it leaves C1's plates | same run, pex: IIN to x 0 fF |
| Coupling into IIN outside C1 | 0.29 fF from VOUT and x | budget below 1 fF | scratch extraction with C1's bottom plates split off |
| Demodulator symmetry | left half mirrored with p and n exchanged | I and Q can be placed as mirror images | `signoff run signoff/demodulator.toml` |
| Resistor matching | each pair a cross-coupled quad, dummy legs at the row ends | the 1 : sqrt(2) : 1 weights set the harmonic rejection | same run |
| LO lines | Metal4 band at the top edge, inputs at the bottom edge | 0.165 fF from all LO lines to each output, equal on both | `signoff extract signoff/demodulator.toml demodulator` |

## Whole loop on the extracted core

Every whole-loop row ran on the three extracted leaves at every corner in the clean-clone CI run of commit 6038b81, which printed the same figures as the run of fc13b52. The schematic column is the clean-clone CI run of 1d2a3a3, with no leaf drawn. `signoff` labels a row "met on the schematic" while any listed block has no layout, but the run folders' `cells.spice` hold the extracted subcircuits with their wiring capacitors (50 in the bank, 241 in the demodulator, 14 in the pair).

| Row | tt, extracted / schematic | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| `function` | 0.343 / 0.245 % | 0.424 / 0.285 % | 0.298 / 0.246 % | at most 1 % |
| `error_a_res` | 0.336 / 0.135 % | 0.329 / 0.132 % | 0.306 / 0.166 % | at most 1 % |
| `error_a_cap` | 0.346 / 0.093 % | 0.328 / 0.096 % | 0.337 / 0.099 % | at most 1 % |
| `error_b_res` | 0.390 / 0.227 % | 0.418 / 0.254 % | 0.316 / 0.251 % | at most 1 % |
| `error_b_cap` | 0.325 / 0.292 % | 0.423 / 0.297 % | 0.300 / 0.328 % | at most 1 % |
| `supply_tone` | 40.7 / 40.7 dB | 40.6 / 40.7 dB | 40.3 / 40.3 dB | at least 36 dB |
| `charge_amp_loop` | 52.9 / 50.7 deg | 53.9 / 51.9 deg | 52.9 / 50.8 deg | at least 45 deg |
| `lockin_loop` | 76.4 / 76.0 deg | 79.4 / 79.1 deg | 74.8 / 74.6 deg | at least 45 deg |
| `startup` | 77 / 77 us | 54 / 53 us | 82 / 82 us | at most 200 us |
| `range_change` | 1.3 / 1.2 mV | 15.1 / 13.7 mV | 3.8 / 4.0 mV | at most 20 mV |

The extracted core adds 0.14 to 0.25 % to the range-A loop error, about the bank's own excess in `bank_feedback`. Most of that is the 1.21 fF that Magic extracts from each unit's top plate to its own bottom-plate margin on top of the cap_cmim device, while the loop error is taken against the units' model capacitance at the corner. The extra 229 fF from VOUT to the ground sheet raises the charge amplifier's phase margin by about 2 deg.

In the tt `function` waveform of that run VOUT swings 0.332 to 0.774 V in range A (mean within 0.3 mV of VOCM) and 0.340 to 0.772 V in range B (mean 4.4 mV above VOCM). The acquisition dips to 0.254 V (A) and 0.197 V (B). A DFT of the last chopper period gives 11.3 mV at 3 f0 in range A against 199.4 mV at f0, from the remodulators' square-wave current.

`signoff` noted that an operating point of `servo_loop` converged only through ngspice's transient fallback. A schematic run at tt shows the same gmin stepping and the same 58.0 deg, so this does not come from the layout.

## Input pair

`layout/input_pair.py` draws one sg13_lv_pmos row of 26 fingers, 8 um by 0.3 um, in a common NWell tied to the tail.

- Units of two fingers share a drain strip, ordered ABBA ABBA ABBA (A is `xm1`, gate `inp`, drain `d1`). Both centroids fall on the middle strip.
- One dummy finger at each end, gate tied to the outer source strip, so it is on the tail. LVS drops it as a shorted device.
- A units take their gates at the top of the row and B units at the bottom, each through a poly bar to a Metal2 gate track of the same span.
- Metal2 tracks over the row carry `d1`, `tail` and `d2`, mirrored about the row's middle. An ntap1 on each side ties the NWell to the tail.

| Net | Extracted (fF) | Largest terms (fF) |
|---|---|---|
| inp | 8.68 | tail 4.61, d1 2.00, substrate 1.68 |
| inn | 8.61 | tail 4.53, d2 2.01, substrate 1.65 |
| d1, d2 | 11.09 each | tail 8.24 |
| tail | 25.62 | d1 8.24, d2 8.24 |

`signoff run signoff/input_pair.toml -j 2` gave 50.63, 51.78 and 50.65 deg at tt, slow_cold and fast_hot (schematic 50.73, 51.85, 50.76 deg), worst case range B with 0 pF, DRC clean and LVS matched.

Design failure: the first dummy ties bridged both source strips beside each dummy, which put tail metal 0.18 um from the end A units' gate pads only, and `inp` carried 0.18 fF more than `inn`. The ties now reach the outer strip only (0.08 fF).

## Feedback bank

`layout/cf_bank.py` draws the 16 MIM units of 18.2 x 18.2 um in a 6 x 6 grid with 20 dummies, a ptap1 guard ring, and the T-switch and the rhigh keeper on the east side, away from IIN's pin in the west.

- C1 takes the two units on the centre diagonal of the inner 4 x 4. C7 takes the other 14 inner units, seven in each half. Every dummy has both plates on vss.
- Everything on Metal5 inside the array that is not a used bottom plate is one vss sheet, 0.6 um from the VOUT plates. Strips that two tabs close off are left out, because they would float.
- IIN runs on a 2 um TopMetal1 spine along the 12 um middle gap, between grounded TopMetal1 shields, and joins each C1 top plate through a 2 um stub. A grounded TopMetal1 U fills the other gaps around each C1 unit.
- The C7 top plates (x) are joined by 3 um bridges away from the C1 shields and leave east one unit pitch from the spine. x never crosses IIN.
- VOUT reaches each bottom plate through a Metal5 tab and a Metal4 mesh under the vss sheet.
- The keeper's segments are written `l=44.35u b=21` (22 legs, 21 bends), because LVS compares a bent rhigh by leg length and bend count. The model length stays at 990 um.

| Net | Extracted (fF) | Main couplings (fF) |
|---|---|---|
| `iin` | 73.9 | vss 56.7, mid 13.5, vout 2.71, x 0 |
| `vout` | 257.7 | vss 229.2, x 25.8 |
| `x` | 118.4 | vss 77.4, vout 25.8, mid 13.4 |

C1's two units account for 2.42 fF of IIN to VOUT. With C1's bottom plates split off (scratch `split`), IIN couples 1.36 fF to each C1 bottom plate and nothing to VOUT or x, so the coupling from VOUT and x outside C1's units is 0.29 fF.

`bank_feedback` measures the admittance from VOUT to IIN at 1 MHz in both ranges against N lone units at the same corner (`signoff run signoff/cf_bank.toml`, limit 1 %):

| Corner | Range A, extracted | Range B, extracted | Schematic |
|---|---|---|---|
| tt | 0.271 % | 0.364 % | 0.071 % |
| slow_cold | 0.247 % | 0.358 % | 0.149 % |
| fast_hot | 0.301 % | 0.399 % | 0.052 % |

Design failures:
- `vpark` shorted to `rngb` where xs3's gate stack sat on vpark's Metal2. The gate stacks now step 1.5 um aside.
- pSD.b at the guard ring's corners. One pSD ring now covers them.
- Four floating Metal5 strips coupled 3.3 fF each to x and 8.9 fF to VOUT. They are left out of the sheet.
- With 5 um stubs and 8 um bridges, IIN to VOUT was 2.82 fF and x to VOUT 30.3 fF (0.46 % at fast_hot). The stubs are now 2 um and the bridges 3 um.

## Demodulator

`layout/demodulator.py` draws the left half once and mirrors it about the vertical centre line with every p net exchanged for its n partner. From the bottom edge up: the resistor array, six MIM capacitors, the branch-node lines, the output buses, the switch row and the LO band.

| Pin | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | bottom edge |
| outp, outn | Metal2 | side edges below the switch row |
| am, amb, ac, acb, ap, apb | Metal4 | side edges, top band |
| vss | Metal5 | capacitor sheet |

- Each resistor pair is a cross-coupled quad of rppd segments (w = 0.5 um, 47 bends, legs of 15.365 um or 10.655 um), so both resistors share one centroid. Every row ends in a shorted two-leg dummy tied to the substrate.
- A vss track separates each input from the branch tracks of the other polarity, which otherwise took 4.6 fF from the input.
- The segments are written with the PCell's own parameters (l, b = 47, ps = 0.18 um), because the model adds 0.727 um per bend while LVS reads 1.18 um. The model lengths stay within 0.02 % of the unbent values, and `error_a_res` at tt moved from 0.134889 to 0.134868 %.
- The six switches of each output sit on its own half, so each branch node has one switch on each half, and its Metal2 line crosses the centre. These six lines are the one place where the halves differ.
- The LO lines are six Metal4 lines at 1.5 um pitch. Neighbouring lines couple 3.8 fF, LO to branch nodes at most 0.04 fF.

`signoff run signoff/demodulator.toml -j 2` gave 0.117, 0.119 and 0.138 % for `error_a_res` at tt, slow_cold and fast_hot (schematic 0.135, 0.132, 0.166 %), DRC clean and LVS matched. The top-level placement of the I and Q instances was not drawn.

Design failures:
- The first extracted run of `error_a_res` did not settle and started from an operating point with VOUT near 0 V. The dummies were tied to nothing and the segments were given unbent (2.7 % short in the model). Both were changed before the next run, which settled at 0.117 %. The two causes were not separated.
- Off-grid shapes, because the leg lengths were not on the 5 nm grid. The legs are now on the grid.
