# Demodulator layout

The demodulator leaf is drawn by `layout/demodulator.py` through klayout.db and the kit PCells (`make layout LEAVES=demodulator`). The cell is 81.2 um wide and 137.1 um tall (11,132 um2 by the LVS figure). The left half is drawn once and mirrored about the vertical centre line, with every p net exchanged for its n partner, so the I and Q instances can be placed as mirror images at the top level.

![demodulator](../layout_demodulator.png)

## Floor plan

From the bottom edge up, the cell contains the resistor array, a row of six MIM capacitors, the branch-node lines, the outp/outn buses, the switch row and the LO band at the top edge. The inputs enter at the bottom edge and the LO lines leave at both side edges, so no wire of inp or inn comes near the LO band.

| Pin | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | bottom edge, left and right |
| outp, outn | Metal2 | left and right edge, just below the switch row |
| am, amb, ac, acb, ap, apb | Metal4 | both side edges, top band |
| vss | Metal5 | capacitor sheet, lower left |

### Resistor array

Each resistor is two series segments, and each pair is drawn as a cross-coupled quad. Segment 1 of the inp resistor sits upper left and segment 2 lower right, and the inn resistor is the mirror image. Both resistors of a pair therefore share one centroid on the centre line, and a gradient in either direction reaches them alike. The two series midpoints cross at the centre line, one on Metal1 and one on Metal2. The pairs are stacked p, c, m from the bottom, so the two weight-1 pairs lie outside the sqrt(2) pair.

- Every segment is an rppd PCell with w = 0.5 um, 47 bends and 48 vertical legs at 0.68 um pitch. The legs are 15.365 um in the m and p pairs and 10.655 um in the c pair. Both resistors of a pair have the same legs and bends.
- The upper row has its heads facing down and the lower row is mirrored about the horizontal axis, so all four heads of a quad face the 2.6 um gap between the rows, where the midpoints are wired.
- Every row ends in a two-leg dummy at the same pitch, which gives the outer legs the same neighbour as the inner ones. The dummies are shorted and tied to the substrate by their own ptap1.
- The outer heads reach vertical Metal3 tracks at the sides through Metal2 stubs. inp and inn take the innermost track. A vss track separates each input from the branch tracks of the other polarity, which otherwise took 4.6 fF from the input (first extraction).

### Schematic change

The model adds (2 weff / 1.85 + ps) = 0.727 um of effective length for each bend, while Magic's LVS reads 2 w + ps = 1.18 um. A bent segment is therefore given in `circuits/demodulator.spice` with the PCell's own parameters (l = 15.365 um or 10.655 um, b = 47, ps = 0.18 um). LVS then compares like with like, and the model's effective lengths (771.7 um and 545.6 um) stay within 0.02 % of the unbent 771.8 um and 545.7 um. The weight ratio moves from 1.41433 to 1.41436.

### Capacitors, switches and LO band

- The six 11.5 um cap_cmim sit in one row at 13 um pitch, n branch nodes on the left. Their bottom plates are one Metal5 sheet at vss, and the top plates (branch nodes) are tapped on TopMetal1 up to the branch-node lines.
- The twelve minimum NMOS switches form one row. The six switches that drive outp are on the left half and the six that drive outn on the right, so each output has its own bus of 38 um on Metal2, and the two buses are mirror images.
- Because of this, every branch node has one switch on each half. Its Metal2 line runs from its side track across the centre. A node and its partner cannot share a height there, so these six lines (0.9 um apart) are the one place where the halves differ.
- The LO lines are six Metal4 lines at 1.5 um pitch above the switch row. Only the gate risers (Metal2) enter the band. Metal4 carries nothing else in the band.
- Substrate taps in the switch row are strapped on Metal5 to the capacitor sheet.

## Extracted capacitance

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

## Results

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

## Design failures

- First extracted tt run of error_a_res: not settled (the chopper periods still stepped by 22 % and 7 %), because the loop started from another operating point with vout near 0 V. The dummies were shorted but tied to nothing, and the segments were given unbent, so the model read them 2.7 % short. Both were changed before the next run (dummies tied to the substrate, segments given with their bends), which then settled at 0.117 %. The two causes were not separated.
- First DRC: off-grid shapes, because the leg lengths were not on the 5 nm grid and the row heights followed them. The legs are now on the grid.
