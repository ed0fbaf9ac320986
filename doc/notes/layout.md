# Drawn core

The three leaves whose matching and coupling set the loop gain are drawn: the charge amplifier's input pair, the feedback bank and the demodulator. Each is drawn from the kit's PCells by its own klayout.db script under `layout/` (`make layout` writes build/gds, `make pictures` the PNGs in doc). Magic extracts each one, netgen matches it against its schematic, and every whole-loop bench of `signoff/atalockin.toml` runs on the three extracted netlists at every corner, with the other blocks as schematics. Each leaf also has a configuration of kind analog with one row on the leaf alone.

| Leaf | Size | Configuration | Row | Planted fault |
|---|---|---|---|---|
| `input_pair` | 22.1 x 9.9 um | `signoff/input_pair.toml` | charge-amplifier phase margin (`charge_amp_loop`) | |
| `cf_bank` | 39,428 um2 with its switches and keeper | `signoff/cf_bank.toml` | feedback accuracy (`bank_feedback`) | `c1_bottom_plates_on_ground` |
| `demodulator` | 81.2 x 137.1 um | `signoff/demodulator.toml` | range-A loop error (`error_a_res`) | |

The leaf configurations list only their own leaf with its layout and take the other leaves as schematics through `[spice] include`. The top level's wire estimates (20 fF on IIN and on VOUT, 10 fF on each folding node) stay in `circuits/atalockin.spice` and `circuits/charge_amp.spice`, because the wiring between the blocks is not drawn. The drawn leaves carry no estimates of their own.

## Review of the drawn core

| Item | Choice | Reason | Run that covers it |
|---|---|---|---|
| Pair matching | ABBA in one row of 26 fingers, one dummy at each end, wells on the tail | both halves share the centroid, and the end fingers see the same neighbour | `signoff run signoff/input_pair.toml` |
| Pair routing | gates and drains on Metal2 tracks mirrored about the row's middle | equal capacitance on `inp`/`inn` and `d1`/`d2` (within 0.08 fF) | same run, pex |
| Bank matching | 4 x 4 common centroid, C1 on the centre diagonal, 20 dummies on vss, ptap1 ring | gradients reach C1 and C7 alike, and the edge units see the same surroundings as the inner ones | `signoff run signoff/cf_bank.toml` |
| IIN shielding | TopMetal1 spine between grounded TopMetal1 shields over a vss Metal5 sheet, grounded U around each C1 unit | IIN sees ground wherever it leaves C1's own plates | same run, pex: IIN to x 0 fF |
| x routing | bridges and exits on row gaps one pitch away from the spine, T-switch and keeper on the far side | x carries the VOUT swing in range A | same run, pex |
| Coupling into IIN outside C1 | 0.29 fF from VOUT and x together, the stubs counted | budget below 1 fF | scratch extraction with C1's bottom plates split off |
| Demodulator symmetry | left half mirrored with p and n exchanged | the I and Q instances can be placed as mirror images | `signoff run signoff/demodulator.toml` |
| Resistor matching | each pair a cross-coupled quad sharing one centroid, dummy legs at both row ends | the weights 1 : sqrt(2) : 1 set the harmonic rejection | same run |
| LO lines | Metal4 band at the top edge, inputs enter at the bottom edge | no LO line crosses inp or inn; 0.165 fF from all LO lines to each output, equal on both | `signoff extract signoff/demodulator.toml demodulator` |

Extracted wiring capacitance of the three nets that set the gain (Magic, parasitics "c", from the sign-off runs above):

| Net | In the bank | In the input pair | Largest couplings |
|---|---|---|---|
| IIN | 73.9 fF | 8.7 fF (`inp`) | bank: vss 56.7, mid 13.5, VOUT 2.71 (C1's own fringe 2.42), x 0 |
| VOUT | 257.7 fF | | vss 229.2, x 25.8 |
| x | 118.4 fF | | vss 77.4, VOUT 25.8, mid 13.4 |


## Whole loop on the extracted core

Every whole-loop row of `signoff/atalockin.toml` ran on the three extracted leaves at every corner in one `.ci/run` on a clean clone of commit fc13b52 (empty HOME), with the other blocks as schematics. A second clean-clone run of commit 6038b81, whose drawing scripts give GDS identical to those of fc13b52 on every layer, printed the same figures for every row of every configuration. The run folders' `cells.spice` hold the extracted subcircuits with their wiring capacitors (50 in the bank, 241 in the demodulator, 14 in the pair). `signoff` labels a row "met on the schematic" while any listed block has no layout, so the table below names the netlists itself. The schematic column is the earlier clean-clone run of commit 1d2a3a3, on the same design with no leaf drawn. The two schematic changes made for LVS (bent segments given with their PCell parameters) keep every resistor's model length within 0.02 %, and `error_a_res` at tt moved from 0.134889 % to 0.134868 % with them.

| Row | Bench | tt, extracted / schematic | slow_cold, extracted / schematic | fast_hot, extracted / schematic | Limit |
|---|---|---|---|---|---|
| function_typical, function_corners | `function` | 0.343 / 0.245 % | 0.424 / 0.285 % | 0.298 / 0.246 % | at most 1 % |
| loop_error_a_res | `error_a_res` | 0.336 / 0.135 % | 0.329 / 0.132 % | 0.306 / 0.166 % | at most 1 % |
| loop_error_a_cap | `error_a_cap` | 0.346 / 0.093 % | 0.328 / 0.096 % | 0.337 / 0.099 % | at most 1 % |
| loop_error_b_res | `error_b_res` | 0.390 / 0.227 % | 0.418 / 0.254 % | 0.316 / 0.251 % | at most 1 % |
| loop_error_b_cap | `error_b_cap` | 0.325 / 0.292 % | 0.423 / 0.297 % | 0.300 / 0.328 % | at most 1 % |
| supply_tone | `supply_tone` | 40.7 / 40.7 dB | 40.6 / 40.7 dB | 40.3 / 40.3 dB | at least 36 dB |
| charge_amp_stability | `charge_amp_loop` | 52.9 / 50.7 deg | 53.9 / 51.9 deg | 52.9 / 50.8 deg | at least 45 deg |
| lockin_loop | `function` | 76.4 / 76.0 deg | 79.4 / 79.1 deg | 74.8 / 74.6 deg | at least 45 deg |
| lockin_settling | `function` | 38 / 38 us | 37 / 37 us | 39 / 39 us | at most 100 us |
| startup | `startup` | 77 / 77 us | 54 / 53 us | 82 / 82 us | at most 200 us |
| range_change | `range_change` | 1.3 / 1.2 mV | 15.1 / 13.7 mV | 3.8 / 4.0 mV | at most 20 mV |
| zero_input_output | `zero_input`, 8 samples at tt | 0.067 to 0.159 mV / 0.033 to 0.208 mV | | | at most 1 mV |

In the same run `input_noise` read 1.379 pA/rtHz, `supply_power` 1.062 mW, `integrator_stability` 77.2 to 82.1 deg and `servo_stability` 56.0 to 58.0 deg. The `dc_leak` stretch row was again unsettled at slow_cold. The three leaf configurations gave the same figures as the runs in their sections below: 50.6, 51.8 and 50.7 deg for the pair, 0.364, 0.358 and 0.399 % for the bank, and 0.117, 0.119 and 0.138 % for the demodulator, each with DRC clean and LVS matched. The planted layout fault `c1_bottom_plates_on_ground` (the tab loop skips C1, so its bottom plates join the ground sheet) read 100 % in `bank_feedback` and was caught. `signoff` noted that an operating point of `servo_loop` converged only through ngspice's transient fallback. A schematic run of `servo_loop` at tt (`signoff sim signoff/atalockin.toml servo_loop --corner tt --schematic`) shows the same 25 passes of gmin stepping and the same 58.0 deg, so this does not come from the layout, and it was not traced further.

The `function` waveform at tt of the same run (extracted core) shows:
- **Range A:** after settling, VOUT swings 0.332 to 0.774 V, and its mean is within 0.3 mV of VOCM (0.552 V).
- **Range B:** VOUT swings 0.340 to 0.772 V, with its mean 4.4 mV above VOCM.
- **Acquisition:** VOUT dips to 0.254 V in range A and to 0.197 V in range B, below the 0.3 V swing. The dip is over within the settling time.
- **Time steps:** from 0.02 ps at the switching edges to the 5 ns limit.
- **Output at 3 f0:** a DFT over the last chopper period gives 11.3 mV in range A and 8.7 mV in range B, against 199.4 mV at f0. The stimulus is a pure sine. This content is most likely the square-wave current of the remodulators, but it was not traced. The schematic waveform was not analysed for it, and no row of the specification judges it.

In the extracted demodulator of the same run folder, the 12 bent segments, the 12 shorted dummies on vss, the 6 branch capacitors and the 12 switches carry the schematic's connections.

The extracted core adds 0.14 to 0.25 % to the range-A loop error at every corner, about the bank's own excess in `bank_feedback` (0.25 to 0.30 % in range A). Most of that is the 1.21 fF that Magic extracts from each unit's top plate to its own bottom-plate margin, on top of the cap_cmim device. The loop error is taken against the units' model capacitance at the corner (Cf 0.99982 pF at tt), so this fringe counts as error. Range B rises by less, because 14 units of fringe on x add only to VOUT's load and the bank's range-B excess is 0.36 to 0.40 %, partly in quadrature with the switch phase. The extra 229 fF from VOUT to the ground sheet raises the charge amplifier's phase margin by about 2 deg at every corner.

## Input pair layout

The input pair is drawn as one sg13_lv_pmos row of 26 fingers, 8 um by 0.3 um, in a common NWell tied to the tail. The drawing is `layout/input_pair.py`, run by `make layout LEAVES=input_pair`, and the cell measures 22.1 x 9.9 um (218 um2). The schematic is unchanged.

### Floor plan

- Fingers pair up into units of two that share a drain strip. The twelve units are ordered ABBA ABBA ABBA, where A is `xm1` (gate `inp`, drain `d1`) and B is `xm2` (gate `inn`, drain `d2`). Each half has six units, and both centroids fall on the middle strip of the row.
- One dummy finger sits at each end. Its gate is contacted at both ends and tied in Metal1 to the outer source strip, so it is on the tail with its source and drain. LVS drops it as a shorted device.
- A units take their gates at the top of the row and B units at the bottom. Each unit has a poly bar over both fingers, two contacts, a Metal1 pad and two vias to a Metal2 gate track. The `inp` track above the row and the `inn` track below it have the same span.
- Metal2 tracks over the row carry `d1` (2 um below the top of the active), `tail` (middle) and `d2` (2 um above the bottom), so the routing mirrors about the row's middle with `inp`/`inn` and `d1`/`d2` exchanged. Every drain strip has a two-via stack to its track, and every source strip one to the tail track, which is tapped at mid-height on all strips.
- An ntap1 of 1 x 8 um on each side of the row ties the NWell to the tail through the tail track. Each pin is the whole of its Metal2 track.

No shield is drawn. The only wires of other nets near `inp` are the pair's own drains and tail, which are in the extraction below.

### Extracted capacitance

From `signoff run signoff/input_pair.toml` (Magic, parasitics "c", `build/signoff/input_pair/netlists/input_pair.spice`). The total wiring capacitance (`input_pair.wiring_fF`) is 34.3 fF. Each net's total is the sum of its coupling terms.

| Net | Total (fF) | Largest terms (fF) |
|---|---|---|
| inp | 8.68 | tail 4.61, d1 2.00, substrate 1.68 |
| inn | 8.61 | tail 4.53, d2 2.01, substrate 1.65 |
| d1 | 11.09 | tail 8.24, inp 2.00, d2 0.57 |
| d2 | 11.09 | tail 8.24, inn 2.01, d1 0.57 |
| tail | 25.62 | d1 8.24, d2 8.24, inp 4.61, inn 4.53 |

Most of the drain capacitance is the sidewall coupling between the PCell's full-length Metal1 strips, drain to neighbouring source, which any finger layout of this device carries. The `d1` and `d2` totals agree to 0.3 aF. The gates differ by 0.08 fF to the tail, because the end fingers are A fingers next to the dummies. That is well under 0.1 % of the gate capacitance.

### Results

Every figure below is from `charge_amp_loop` (worst phase margin over both ranges and 0 and 10 pF source capacitance), with the other leaves as schematics. Extracted figures come from `signoff run signoff/input_pair.toml -j 2`. Schematic figures come from `signoff sim signoff/input_pair.toml charge_amp_loop --corner tt,slow_cold,fast_hot --schematic -j 2`.

| Corner | Extracted (deg) | Schematic (deg) | Worst case |
|---|---|---|---|
| tt | 50.63 | 50.73 | range B, 0 pF, 67 MHz |
| slow_cold | 51.78 | 51.85 | range B, 0 pF, 78 MHz |
| fast_hot | 50.65 | 50.76 | range B, 0 pF, 60 MHz |

The specification's minimum is 45 deg. The extracted pair costs about 0.1 deg at every corner. The same sign-off run gives DRC with no violation (KLayout deck, without density and antenna rules), LVS with 2 devices and 5 ports matched, and SIGNOFF PASS.

Not run with the extracted pair: the whole-loop benches (the four error benches, `function`) and mismatch sampling.

### Design failures

- The first dummy ties bridged both source strips beside each dummy in Metal1 at the gate-pad level. That put tail metal 0.18 um from the end A units' gate pads only, and `inp` carried 0.18 fF more to the tail than `inn`. The ties now reach the outer strip only, and the difference is 0.08 fF.

## Feedback bank layout

The bank (`cf_bank`) is drawn by `layout/cf_bank.py` with the kit's PCells through klayout.db (`make layout LEAVES=cf_bank`). It holds the 16 MIM units of 18.2 x 18.2 um (0.5 pF) in a 6 x 6 grid with a ring of 20 dummies, a ptap1 guard ring around the array, and the T-switch and the rhigh keeper on the east side. IIN's pin is on the west side, so the switches and the keeper sit on the far side of the array from it.

### Floor plan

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

### Extracted capacitances

Magic's wiring capacitances from `signoff run signoff/cf_bank.toml` (netlist build/signoff/cf_bank/netlists/cf_bank.spice), 712 fF of wiring in all.

| Net | Total (fF) | Main couplings (fF) |
|---|---|---|
| `iin` | 73.9 | vss 56.7, mid 13.5, vout 2.71, rng 0.97, x 0 |
| `vout` | 257.7 | vss 229.2, x 25.8, iin 2.71 |
| `x` | 118.4 | vss 77.4, vout 25.8, mid 13.4, rng 1.2 |

Magic gives a lone PCell unit 1.21 fF from its top plate to its own bottom plate margin, on top of the device, so C1's two units account for 2.42 fF of the 2.71 fF from IIN to VOUT. To split off the rest, the drawn bank was extracted once more with the Via4 cuts of the two C1 tabs removed, so that C1's bottom plates became nets of their own (scratch `split`, Magic with the kit's rc file, coupling on). IIN then couples 1.36 fF to each C1 bottom plate and nothing to VOUT or x. Against the lone unit's 1.21 fF, each stub adds 0.14 fF over its own unit's bottom plate margin. The coupling into IIN from VOUT and x outside C1's own units is therefore 0.29 fF with the stubs counted, and nothing that Magic reports without them.

### Figures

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

### Design failures

- LVS found `vpark` shorted to `rngb`. The Metal2 pad of xs3's gate stack sat on vpark's Metal2 drop. The gate stacks of xs3 and xk now step 1.5 um aside.
- LVS compared the keeper as 4 x 990 um against 4001.9 um drawn. The bent segments are now written with their leg length and bend count (see above).
- DRC found pSD.b at the guard ring's corners, where the four ptap1 strips leave 0.24 um between their implants. One pSD ring now covers the corners.
- The first extraction showed four floating Metal5 strips, between two tabs in gaps that only x units face. They coupled 3.3 fF each to x and 8.9 fF to VOUT. They are left out of the sheet.
- With 5 um C1 stubs and 8 um x bridges, IIN to VOUT was 2.82 fF and x to VOUT 30.3 fF (error 0.46 % at fast_hot). The stubs are now 2 um and the bridges 3 um.

## Demodulator layout

The demodulator leaf is drawn by `layout/demodulator.py` through klayout.db and the kit PCells (`make layout LEAVES=demodulator`). The cell is 81.2 um wide and 137.1 um tall (11,132 um2 by the LVS figure). The left half is drawn once and mirrored about the vertical centre line, with every p net exchanged for its n partner, so the I and Q instances can be placed as mirror images at the top level.

### Floor plan

From the bottom edge up, the cell contains the resistor array, a row of six MIM capacitors, the branch-node lines, the outp/outn buses, the switch row and the LO band at the top edge. The inputs enter at the bottom edge and the LO lines leave at both side edges, so no wire of inp or inn comes near the LO band.

| Pin | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | bottom edge, left and right |
| outp, outn | Metal2 | left and right edge, just below the switch row |
| am, amb, ac, acb, ap, apb | Metal4 | both side edges, top band |
| vss | Metal5 | capacitor sheet, lower left |

#### Resistor array

Each resistor is two series segments, and each pair is drawn as a cross-coupled quad. Segment 1 of the inp resistor sits upper left and segment 2 lower right, and the inn resistor is the mirror image. Both resistors of a pair therefore share one centroid on the centre line, and a gradient in either direction reaches them alike. The two series midpoints cross at the centre line, one on Metal1 and one on Metal2. The pairs are stacked p, c, m from the bottom, so the two weight-1 pairs lie outside the sqrt(2) pair.

- Every segment is an rppd PCell with w = 0.5 um, 47 bends and 48 vertical legs at 0.68 um pitch. The legs are 15.365 um in the m and p pairs and 10.655 um in the c pair. Both resistors of a pair have the same legs and bends.
- The upper row has its heads facing down and the lower row is mirrored about the horizontal axis, so all four heads of a quad face the 2.6 um gap between the rows, where the midpoints are wired.
- Every row ends in a two-leg dummy at the same pitch, which gives the outer legs the same neighbour as the inner ones. The dummies are shorted and tied to the substrate by their own ptap1.
- The outer heads reach vertical Metal3 tracks at the sides through Metal2 stubs. inp and inn take the innermost track. A vss track separates each input from the branch tracks of the other polarity, which otherwise took 4.6 fF from the input (first extraction).

#### Schematic change

The model adds (2 weff / 1.85 + ps) = 0.727 um of effective length for each bend, while Magic's LVS reads 2 w + ps = 1.18 um. A bent segment is therefore given in `circuits/demodulator.spice` with the PCell's own parameters (l = 15.365 um or 10.655 um, b = 47, ps = 0.18 um). LVS then compares like with like, and the model's effective lengths (771.7 um and 545.6 um) stay within 0.02 % of the unbent 771.8 um and 545.7 um. The weight ratio moves from 1.41433 to 1.41436.

#### Capacitors, switches and LO band

- The six 11.5 um cap_cmim sit in one row at 13 um pitch, n branch nodes on the left. Their bottom plates are one Metal5 sheet at vss, and the top plates (branch nodes) are tapped on TopMetal1 up to the branch-node lines.
- The twelve minimum NMOS switches form one row. The six switches that drive outp are on the left half and the six that drive outn on the right, so each output has its own bus of 38 um on Metal2, and the two buses are mirror images.
- Because of this, every branch node has one switch on each half. Its Metal2 line runs from its side track across the centre. A node and its partner cannot share a height there, so these six lines (0.9 um apart) are the one place where the halves differ.
- The LO lines are six Metal4 lines at 1.5 um pitch above the switch row. Only the gate risers (Metal2) enter the band. Metal4 carries nothing else in the band.
- Substrate taps in the switch row are strapped on Metal5 to the capacitor sheet.

### Extracted capacitance

From `signoff extract signoff/demodulator.toml demodulator` (Magic, parasitics "c", wiring only, without the 200 fF MIM devices and the device capacitances). The pex figure of `signoff run` is demodulator.wiring_fF = 763 fF for the whole cell, most of it along the resistor bodies.

| Net | Total (fF) | To vss (fF) |
|---|---|---|
| inp, inn | 11.0, 11.0 | 9.4, 9.4 |
| outp, outn | 4.9, 5.0 | 3.1, 3.0 |
| am, amb, ac, acb, ap, apb | 7.6, 9.4, 9.6, 9.8, 10.0, 8.7 | 3.3 to 4.6 at the band edges, 1.7 to 2.1 inside |
| nmp, nmn | 16.1, 15.5 | 7.9, 8.2 |
| ncp, ncn | 23.3, 22.4 | 7.0, 7.2 |
| npp, npn | 27.4, 28.6 | 15.0, 14.7 |

- LO to outputs: 0.165 fF from all six LO lines to outp, and the same to outn (am 0.082 fF, the others 0.012 to 0.026 fF each). The coupling is equal on both outputs, so it lands as common mode.
- outp to outn: 0.014 fF. inp to inn: none extracted.
- Neighbouring LO lines: 3.8 fF each (am-amb, amb-ac, ac-acb, acb-ap, ap-apb), down from 8 fF at the first pitch of 0.9 um.
- LO to branch nodes: at most 0.04 fF for each pair of nets.

### Results

| Check | Run | Result |
|---|---|---|
| DRC | `signoff run signoff/demodulator.toml -j 2` | 0 errors (density and antenna rules not run) |
| LVS | same run | match |

The row loop_error_a_res (error_a_res.error_pct, at most 1 %) puts the demodulator into both the I and the Q place of the whole loop.

| error_pct (%) | tt | slow_cold | fast_hot |
|---|---|---|---|
| extracted layout, `signoff run signoff/demodulator.toml -j 2` | 0.117 | 0.119 | 0.138 |
| schematic, `signoff sim signoff/demodulator.toml error_a_res --schematic`, tt in one run and slow_cold,fast_hot in another | 0.135 | 0.132 | 0.166 |

The schematic at tt gave 0.134889 % before the segments were given with their bends and 0.134868 % after, so the schematic change leaves the circuit as it was.

The whole run ended SIGNOFF PASS.

The other three error benches are not rows of this leaf. We ran them at tt alone from a scratch configuration with the same cells and includes (`signoff sim CONFIG error_a_cap error_b_res error_b_cap --corner tt -j 2`, once extracted and once with `--schematic`).

| error_pct at tt (%) | error_a_cap | error_b_res | error_b_cap |
|---|---|---|---|
| extracted layout | 0.111 | 0.223 | 0.294 |
| schematic | 0.093 | 0.227 | 0.292 |

These three were not run at slow_cold or fast_hot on the layout. The top-level placement of the I and Q instances and mismatch were not run.

### Design failures

- First extracted tt run of error_a_res: not settled (the chopper periods still stepped by 22 % and 7 %), because the loop started from another operating point with vout near 0 V. The dummies were shorted but tied to nothing, and the segments were given unbent, so the model read them 2.7 % short. Both were changed before the next run (dummies tied to the substrate, segments given with their bends), which then settled at 0.117 %. The two causes were not separated.
- First DRC: off-grid shapes, because the leg lengths were not on the 5 nm grid and the row heights followed them. The legs are now on the grid.
