# Bias

The block takes 10 uA from the host on IBIAS and makes the block currents (`ib_*`, 10 uA each) and four levels. IBIAS enters an NMOS diode through 35 kohm and is copied into PMOS units, cascoded from a gate one gate voltage below 40 kohm from VDD.

## Levels

| Level | Source | Load and filter | At tt |
|---|---|---|---|
| VREF03 | 3/5 of an NMOS diode's gate voltage | rppd divider of 5 x 100 kohm, then 1 Mohm rhigh and 15 pF | 0.293 V |
| VPARK | as VREF03, own diode and divider | 120 kohm source, 2 pF | 0.293 V |
| VCM | as VREF03, own diode and divider | 120 kohm source, 2 pF | 0.293 V |
| VOCM | 0.505 of VDD | rhigh divider (1 Mohm per leg), 5 pF, 1 Mohm, 10 pF | 0.606 V |

- Each diode takes about 4 uA of a 5 uA half unit. The divider is a ratio of equal units, so the resistor corner drops out, and IBIAS acts only through the diode, by about +-12 mV for +-10 %.
- The levels rise by 9 mV from -40 to 85 C (tt) and sit near 0.31 to 0.32 V at ss and 0.26 to 0.29 V at ff.
- VPARK and VCM are built like VREF03 to sit at IIN's DC level, so a range change stays charge-neutral.
- The ends of the output window move oppositely with the resistor corner and IBIAS, so its centre stays at 0.50 to 0.51 of VDD.

## Output swing window

`swing_window` holds VOUT at VOCM +- 0.22 V (full scale plus the servo's 20 mV), printing vds - vdsat of the output branch in mV. Figures are from the schematic, `signoff sim` of `signoff/atalockin.toml` (first three rows) and `benches/crossings.toml` (1.08 V, `ff_hot_low` is ff at 85 C). The extracted pair and bank agree within 0.1 mV.

| Corner | xm2 low | xq2 low | xc1 low | xs1 low | xm2 high | xq2 high | xc1 high | xs1 high |
|---|---|---|---|---|---|---|---|---|
| tt | 18 | 550 | 112 | 38 | 13 | 113 | 541 | 49 |
| slow_cold | 42 | 512 | 85 | 53 | 36 | 76 | 515 | 63 |
| fast_hot | -4 | 592 | 144 | 23 | -8 | 154 | 574 | 34 |
| ss_cold_fast_passives | 10 | 545 | 106 | 31 | 4 | 108 | 537 | 41 |
| ff_hot_low | -9 | 476 | 29 | 16 | -15 | 40 | 457 | 29 |
| ff_hot_low_slow_passives | 28 | 439 | 7 | 38 | 22 | 3 | 434 | 52 |
| ff_hot_low_slow_res_9u | 11 | 460 | 20 | 27 | 5 | 23 | 448 | 40 |
| ff_hot_low_slow_res_11u | 46 | 418 | -7 | 50 | 39 | -18 | 420 | 64 |
| ff_hot_low_fast_res_9u | -22 | 493 | 40 | 7 | -28 | 56 | 469 | 20 |
| ff_hot_low_fast_res_11u | 5 | 460 | 18 | 25 | -2 | 24 | 446 | 39 |

xc1 limits the low end and xq2 the high end, centred within 16 mV of each other. Two cases remain, set by the amplifier's own drops of IBIAS times rppd:

- With slow resistors and 11 uA the window is 415 mV wide against the 440 mV swing. Centred, both cascodes would sit 12 mV out.
- xm2 is up to 28 mV out at ff and 85 C with fast resistors and low IBIAS, because its 15 kohm drop falls below its saturation voltage.

The same runs give the levels in volts. VPARK and VCM stay within 1.3 mV of VREF03. `xtailc` is vds - vdsat of the input pair's tail cascode in mV, with VOUT at the low end.

| Corner | VOCM | VREF03 | IBIAS pin | VDD - pin | xtailc |
|---|---|---|---|---|---|
| tt | 0.606 | 0.293 | 0.693 | 0.507 | 178 |
| slow_cold | 0.545 | 0.317 | 0.793 | 0.287 | -16 |
| fast_hot | 0.666 | 0.273 | 0.596 | 0.724 | 378 |
| ss_cold_fast_passives | 0.545 | 0.309 | 0.726 | 0.354 | 32 |
| ff_hot_low | 0.545 | 0.272 | 0.596 | 0.484 | 143 |
| ff_hot_low_slow_passives | 0.545 | 0.279 | 0.665 | 0.415 | 96 |
| ff_hot_low_slow_res_9u | 0.545 | 0.266 | 0.619 | 0.461 | 138 |
| ff_hot_low_slow_res_11u | 0.545 | 0.291 | 0.711 | 0.369 | 55 |
| ff_hot_low_fast_res_9u | 0.545 | 0.260 | 0.557 | 0.523 | 180 |
| ff_hot_low_fast_res_11u | 0.545 | 0.284 | 0.636 | 0.444 | 107 |

VREF03 spanned 0.248 to 0.390 V with the former levels. The block alone gives 0.325 V at ss, -40 C, 1.08 V, slow resistors and 11 uA (scratch `bias_levels`).

## IBIAS pin

The pin sits one diode voltage plus 0.35 V above VSS, 0.84 V at ss, -40 C, 1.08 V with slow resistors and 11 uA (scratch `bias_levels`), so the host's source must work with 0.24 V at 1.08 V. With 25 kohm the pin fell by 0.1 V, and the block currents by 5 % (9.38 against 9.84 uA at tt, scratch `bias_levels`).

## Supply and noise

Supply gain at 1.025 MHz over the three corners (scratch `bias_supply`, block alone, MIM typical) and noise at 1 MHz (scratch `bias_noise`):

| Level | Supply gain (dB) | Before (dB) | Noise (nV/rtHz) | Before |
|---|---|---|---|---|
| VOCM | -59.1 to -72.8 | -38.1 to -42.5 (current source) | 1.5 to 2.7 | about 127 |
| VREF03 | -89.3 to -94.1 | -80.7 to -82.3 | 0.97 to 1.78 | 1.31 to 2.41 |
| VCM, VPARK | about -57 | -41.4 to -45.8 | | |

VOCM settles with a time constant of about 16 us and VREF03 with 15 us.

On this block (`signoff sim`, extracted leaves) `noise` gave 1.356 pA/rtHz at tt. At the four crossings with IBIAS at 9 and 11 uA `remodulator_block` gives 29.2 to 34.4 uA, which at 9 uA is below the 30 uA needed in range B at 2 MHz with 2 pF on VOUT. The charge amplifier's output compensation adds about 1.8 uA to that need. The planted VREF03 filter fault reads 14.4 pA/rtHz in `noise` at tt.

## Design failures

- **Levels as IBIAS times rppd.** At ff, 85 C, 1.08 V, VOCM was 0.717 V and xq2 153 mV out with slow resistors and 11 uA, and xc1 41 mV out with fast resistors and 9 uA (`swing_window`, former block). Fix: the ratios above.
- **VOCM from triode margins.** A first divider of 0.51 VDD assumed the margins followed VOUT one to one in triode and left the slow-resistor corners 7 to 10 mV high. Fix: 0.505 VDD.
- **VREF03 high at ss.** 2/3 of a 1.4/3 um diode gave 0.330 V at slow_cold, where the tail cascode was already 10 mV out at 0.314 V (scratch `tail_before`). Fix: 3/5 of a 1/3 um diode, whose level falls in the cold. The tail cascode loses 0.95 mV per mV of VREF03 and reads 0 mV at 0.300 V (scratch `tail_vref03`).
- **Swing bench without an operating point.** With an ideal 1 mA/V servo into IIN the operating-point search at slow_cold had not ended after 8 minutes. Fix: 10 uA/V and 10 Mohm from IIN to VREF03.
