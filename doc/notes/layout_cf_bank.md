# Feedback bank layout

The bank (`cf_bank`) is drawn by `layout/cf_bank.py` with the kit's PCells through klayout.db (`make layout LEAVES=cf_bank`). It holds the 16 MIM units of 18.2 x 18.2 um (0.5 pF) in a 6 x 6 grid with a ring of 20 dummies, a ptap1 guard ring around the array, and the T-switch and the rhigh keeper on the east side. IIN's pin is on the west side, so the switches and the keeper sit on the far side of the array from it.

## Floor plan

- C1 takes the two units on the centre diagonal of the inner 4 x 4 (column 2, row 2 and column 3, row 3, counted from the south-west corner from 0), so its centroid is the array's centre. C7 takes the other 14 inner units, seven in each half.
- The gaps between units are 3 um next to the dummies and 5 um inside. The middle row gap is 12 um and carries IIN.
- Every dummy has both plates on vss. IIN leaves the array between dummies, and with vss dummies it passes nothing but ground there. On VOUT they would put VOUT plates beside IIN's exit.
- Everything on Metal5 inside the array that is not a used bottom plate is one vss sheet, kept 0.6 um from the VOUT plates. It joins the dummies' bottom plates and reaches the guard ring through Metal1 to Metal5 stacks. IIN's fringe field therefore ends on ground wherever it leaves C1's own plates.
- IIN runs on TopMetal1 (2 um wide) along the middle gap, from its pin in the west to xs2 in the east, between two grounded TopMetal1 shields 2 um away and over the vss Metal5 sheet. Each C1 top plate joins it through a 2 um stub.
- A grounded TopMetal1 U fills the three other gaps around each C1 unit and joins the spine's shields. No TopMetal1 of x faces a C1 top plate directly.
- The C7 top plates (x) of each half are joined by 3 um TopMetal1 bridges across the gaps away from the C1 shields. Each half leaves east along its own row gap (between rows 1 and 2, and rows 3 and 4), one unit pitch away from the spine, and the two meet on a TopMetal1 trunk east of xs1. x never crosses IIN.
- VOUT reaches each used bottom plate through a Metal5 tab at the unit's outer corner, with Via4 to a Metal4 mesh in the gaps under the vss sheet. The Via4 cuts sit at least 1.2 um from any MIM edge. The C1 tabs are under the corners of their shields, away from the spine. The VOUT pin is on Metal4 at the west side.
- Strips of the vss sheet that two tabs close off would float, so the drawing leaves them out.
- xs2 sits at the east end of the spine, xs1 beside it, and `mid` joins them on Metal2 with xs3 below. A ptap1 strip ties the substrate under the switches to the guard ring. The keeper's four rhigh segments (22 legs of 44.35 um, 21 bends each) stand east of the switches, with `vpark` on Metal2 to the pin at their far end.

| Pin | Layer | Place |
|---|---|---|
| `iin` | TopMetal1 | west end of the spine |
| `vout` | Metal4 | west side, south of the spine |
| `vss` | Metal1 | guard ring, west side |
| `rng` | Metal3 | east, above the switches |
| `rngb` | Metal3 | east, below the switches |
| `vpark` | Metal2 | east end of the keeper |

The schematic's keeper segments now read `l=44.35u b=21` in place of `l=990u`, because LVS compares a bent rhigh by its PCell's leg length and bend count. The model's length, 22 legs plus 0.677 um for each bend, is 989.9 um a segment, the 990 um of before.

## Extracted capacitances

Magic's wiring capacitances from `signoff run signoff/cf_bank.toml` (netlist build/signoff/cf_bank/netlists/cf_bank.spice), 712 fF of wiring in all.

| Net | Total (fF) | Main couplings (fF) |
|---|---|---|
| `iin` | 73.9 | vss 56.7, mid 13.5, vout 2.71, rng 0.97, x 0 |
| `vout` | 257.7 | vss 229.2, x 25.8, iin 2.71 |
| `x` | 118.4 | vss 77.4, vout 25.8, mid 13.4, rng 1.2 |

Magic gives a lone PCell unit 1.21 fF from its top plate to its own bottom plate margin, on top of the device, so C1's two units account for 2.42 fF of the 2.71 fF from IIN to VOUT. To split off the rest, the drawn bank was extracted once more with the Via4 cuts of the two C1 tabs removed, so that C1's bottom plates became nets of their own (scratch `split`, Magic with the kit's rc file, coupling on). IIN then couples 1.36 fF to each C1 bottom plate and nothing to VOUT or x. Against the lone unit's 1.21 fF, each stub adds 0.14 fF over its own unit's bottom plate margin. The coupling into IIN from VOUT and x outside C1's own units is therefore 0.29 fF with the stubs counted, and nothing that Magic reports without them.

## Figures

`bank_feedback` measures the admittance from VOUT to IIN at 1 MHz in both ranges against N times a lone unit at the same corner. `signoff sim signoff/cf_bank.toml bank_feedback --corner tt,slow_cold,fast_hot -j 2`, on the extracted layout and with `--schematic`. The limit is 1 %.

| Corner | Range A, extracted | Range B, extracted | error_pct, extracted | error_pct, schematic |
|---|---|---|---|---|
| tt | 0.271 % | 0.364 % | 0.364 % | 0.071 % |
| slow_cold | 0.247 % | 0.358 % | 0.358 % | 0.149 % |
| fast_hot | 0.301 % | 0.399 % | 0.399 % | 0.052 % |

On the schematic, range A is exact and range B carries only the phase of the switches' resistance. On the layout, range A is C1's own 2.7 fF of fringe against 1 pF, and range B adds x's 25.8 fF to VOUT (mostly the C7 units' own fringe, 14 x 1.21 fF) against 8 pF, in quadrature with the switch phase. `signoff run signoff/cf_bank.toml` ends SIGNOFF PASS with DRC clean, LVS matched (24 devices, 6 ports) and the row at 0.399 % at fast_hot.

The loop benches were run with the extracted bank and every other leaf as a schematic, through two scratch configurations under build/s (not committed). They include the bank's limits file, list the bank with its layout, the drivers and the clock generator as cells and the other leaves in `[spice] include`, and copy the bench entries of the top-level configuration. The runs were `signoff sim build/s/error_cf_bank.toml error_a_res error_a_cap error_b_res error_b_cap --corner tt,slow_cold,fast_hot -j 2` and `signoff sim build/s/loop_cf_bank.toml charge_amp_loop --corner tt,fast_hot -j 2`, each also with `--schematic` at the corners in the table. The limit of each error row is 1 %.

| Bench | tt, schematic | tt, extracted | slow_cold, extracted | fast_hot, extracted |
|---|---|---|---|---|
| `error_a_res` | 0.135 % | 0.338 % | 0.330 % | 0.311 % |
| `error_a_cap` | 0.093 % | 0.327 % | 0.311 % | 0.315 % |
| `error_b_res` | 0.227 % | 0.388 % | 0.419 % | 0.314 % |
| `error_b_cap` | 0.292 % | 0.320 % | 0.420 % | 0.294 % |
| `charge_amp_loop`, phase margin | 50.7 deg | 53.0 deg | not run | 53.0 deg (schematic 50.8 deg) |

At tt the drawn bank raises the loop error by 0.20 to 0.23 % in range A, about its own excess over 2 Cu, and by 0.03 to 0.16 % in range B. VOUT's 229 fF to vss is new load on the amplifier output, next to the 2 pF of the loop bench, and raises the phase margin by about 2 deg. `function` and the other whole-loop benches were not run with the drawn bank, and the error benches were not run on the schematic at slow_cold and fast_hot here (the top-level figures in the README stand for those).

## Design failures

- LVS found `vpark` shorted to `rngb`. The Metal2 pad of xs3's gate stack sat on vpark's Metal2 drop. The gate stacks of xs3 and xk now step 1.5 um aside.
- LVS compared the keeper as 4 x 990 um against 4001.9 um drawn. The bent segments are now written with their leg length and bend count (see above).
- DRC found pSD.b at the guard ring's corners, where the four ptap1 strips leave 0.24 um between their implants. One pSD ring now covers the corners.
- The first extraction showed four floating Metal5 strips, between two tabs in gaps that only x units face. They coupled 3.3 fF each to x and 8.9 fF to VOUT. They are left out of the sheet.
- With 5 um C1 stubs and 8 um x bridges, IIN to VOUT was 2.82 fF and x to VOUT 30.3 fF (error 0.46 % at fast_hot). The stubs are now 2 um and the bridges 3 um.
