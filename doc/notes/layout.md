# Drawn core

The three leaves whose matching and coupling set the loop gain (the input pair, the feedback bank and the demodulator) are drawn from the kit's PCells by klayout.db scripts under `layout/`, extracted by Magic and matched by netgen. Every whole-loop bench of `signoff/atalockin.toml` runs on the three extracted netlists at every corner, with the other blocks as schematics. The top level's wire estimates (20 fF on IIN and VOUT, 10 fF on each folding node) stay in the schematics, because the wiring between the blocks is not drawn.

Each leaf also has a configuration of its own (`signoff/input_pair.toml` with `charge_amp_loop`, `signoff/cf_bank.toml` with `bank_feedback`, `signoff/demodulator.toml` with `error_a_res`), which takes the other leaves as schematics through `[spice] include`. The planted layout fault `c1_bottom_plates_on_ground` sits in the bank.

## Whole loop on the extracted core

The extracted figures come from the clean-clone CI run of commit 6038b81, and the schematic figures from the clean-clone CI run of 1d2a3a3, with no leaf drawn. `signoff` labels a row "met on the schematic" while any listed block has no layout, although the run folders' `cells.spice` hold the extracted subcircuits.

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

The extracted core adds 0.14 to 0.25 % to the range-A loop error, about the bank's own excess in `bank_feedback`. Most of it is the 1.21 fF that Magic extracts from each unit's top plate to its own bottom-plate margin on top of the `cap_cmim` device, while the loop error is taken against the units' model capacitance. The extra 229 fF from VOUT to the ground sheet raises the charge amplifier's phase margin by about 2 deg.

In the tt `function` waveform of the extracted run VOUT swings 0.332 to 0.774 V in range A and 0.340 to 0.772 V in range B, and dips to 0.254 V (A) and 0.197 V (B) during the acquisition. The remodulators' square-wave current leaves 11.3 mV at 3 f0 against 199.4 mV at f0 in range A.

An operating point of `servo_loop` converged only through ngspice's transient fallback. A schematic run at tt does the same (58.0 deg), so the layout is not the cause.

## Input pair

`layout/input_pair.py` draws one sg13_lv_pmos row of 26 fingers, 8 um by 0.3 um, in a common NWell tied to the tail by an ntap1 on each side.

- Units of two fingers share a drain strip, ordered ABBA ABBA ABBA (A is `xm1`, gate `inp`, drain `d1`), so both centroids fall on the middle strip.
- One dummy finger at each end has its gate on the outer source strip, so it is on the tail. LVS drops it as a shorted device.
- A units take their gates at the top of the row and B units at the bottom.
- Metal2 tracks over the row carry `d1`, `tail` and `d2`, mirrored about the row's middle, so `inp` and `inn` (and `d1` and `d2`) match within 0.08 fF.

Extracted, `inp` carries 8.68 fF and `inn` 8.61 fF, `d1` and `d2` 11.09 fF each and the tail 25.62 fF.

`signoff run signoff/input_pair.toml -j 2` gave 50.63, 51.78 and 50.65 deg at tt, slow_cold and fast_hot (schematic 50.73, 51.85, 50.76 deg), worst case range B with 0 pF, DRC clean and LVS matched.

Design failure: dummy ties that bridged both source strips put tail metal 0.18 um from the end A units' gate pads, and `inp` carried 0.18 fF more than `inn`. The ties now reach the outer strip only.

## Feedback bank

`layout/cf_bank.py` draws the 16 MIM units of 18.2 x 18.2 um in a 6 x 6 grid with 20 dummies and a ptap1 guard ring. The T-switch and the rhigh keeper sit on the east side, away from IIN's pin in the west.

- C1 takes the two units on the centre diagonal of the inner 4 x 4, and C7 the other 14, seven in each half, so gradients reach C1 and C7 alike. Every dummy has both plates on vss.
- Metal5 inside the array, apart from the used bottom plates, is one vss sheet 0.6 um from the VOUT plates.
- IIN runs on a 2 um TopMetal1 spine along the 12 um middle gap, between grounded TopMetal1 shields, and joins each C1 top plate through a 2 um stub. A grounded TopMetal1 U fills the other gaps around each C1 unit.
- The C7 top plates (x) are joined by 3 um bridges away from the C1 shields and never cross IIN.
- The keeper's segments are written `l=44.35u b=21` (22 legs, 21 bends), because LVS compares a bent rhigh by leg length and bend count. The model length stays at 990 um.

| Net | Extracted (fF) | Main couplings (fF) |
|---|---|---|
| `iin` | 73.9 | vss 56.7, mid 13.5, vout 2.71, x 0 |
| `vout` | 257.7 | vss 229.2, x 25.8 |
| `x` | 118.4 | vss 77.4, vout 25.8, mid 13.4 |

C1's two units account for 2.42 fF of IIN to VOUT. With C1's bottom plates split off in a scratch extraction, the coupling into IIN from VOUT and x outside C1's units is 0.29 fF, within a budget of 1 fF.

`bank_feedback` (`signoff run signoff/cf_bank.toml`) compares the admittance from VOUT to IIN at 1 MHz with N lone units at the same corner (limit 1 %):

| Corner | Range A, extracted | Range B, extracted | Schematic |
|---|---|---|---|
| tt | 0.271 % | 0.364 % | 0.071 % |
| slow_cold | 0.247 % | 0.358 % | 0.149 % |
| fast_hot | 0.301 % | 0.399 % | 0.052 % |

Design failures:
- `vpark` shorted to `rngb` where xs3's gate stack sat on vpark's Metal2. The gate stacks now step 1.5 um aside.
- pSD.b at the guard ring's corners. One pSD ring now covers them.
- Four floating Metal5 strips coupled 3.3 fF each to x and 8.9 fF to VOUT. Strips that two tabs close off are now left out of the sheet.
- With 5 um stubs and 8 um bridges, x to VOUT was 30.3 fF (0.46 % at fast_hot). The stubs are now 2 um and the bridges 3 um.

## Demodulator

`layout/demodulator.py` draws the left half once and mirrors it about the vertical centre line with every p net exchanged for its n partner, so I and Q can be placed as mirror images. From the bottom edge up it holds the resistor array, six MIM capacitors, the branch-node lines, the output buses, the switch row and the LO band. Inputs (Metal3) enter at the bottom edge, and outputs (Metal2) and LO lines (Metal4) at the side edges.

- Each resistor pair is a cross-coupled quad of rppd segments (w = 0.5 um, 47 bends, legs of 15.365 um or 10.655 um), so both resistors share one centroid and the 1 : sqrt(2) : 1 weights hold. Every row ends in a shorted two-leg dummy tied to the substrate.
- A vss track separates each input from the branch tracks of the other polarity, which otherwise took 4.6 fF from the input.
- The segments are written with the PCell's own parameters (l, b = 47, ps = 0.18 um), because the model adds 0.727 um per bend while LVS reads 1.18 um.
- The six switches of each output sit on its own half, so each branch-node line crosses the centre. These six lines are the one place where the halves differ.
- The six LO lines run on Metal4 at 1.5 um pitch. Neighbouring lines couple 3.8 fF, LO to branch nodes at most 0.04 fF, and all LO lines together 0.165 fF to each output, equal on both.

`signoff run signoff/demodulator.toml -j 2` gave 0.117, 0.119 and 0.138 % for `error_a_res` at tt, slow_cold and fast_hot (schematic 0.135, 0.132, 0.166 %), DRC clean and LVS matched. The top-level placement of the I and Q instances was not drawn.

Design failures:
- The first extracted `error_a_res` did not settle and started from an operating point with VOUT near 0 V. The dummies were tied to nothing and the segments were given unbent (2.7 % short in the model). Both were fixed before the next run, and the two causes were not separated.
- Off-grid shapes, because the leg lengths were not on the 5 nm grid. The legs are now on the grid.
