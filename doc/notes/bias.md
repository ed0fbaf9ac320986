# Bias

The bias block takes 10 uA from the host on IBIAS and makes the block currents and the four levels VREF03, VPARK, VCM and VOCM. The current side is unchanged. IBIAS enters an NMOS diode through 35 kohm, is copied through a cascode from the pin into a PMOS unit, and every PMOS output is cascoded from a gate one gate voltage below 40 kohm from VDD. The block currents (`ib_*`, 10 uA each) track IBIAS by design.

The levels no longer come from IBIAS times an rppd resistor. The resistor corner drops out of them, the host's current moves them by about 12 mV at most, and VOCM sits in the middle of the output stage's saturated window.

## Levels

| Level | Source | Load and filter | At tt |
|---|---|---|---|
| VREF03 | 3/5 of an NMOS diode's gate voltage | rppd divider of 5 x 100 kohm, then 1 Mohm rhigh and 15 pF | 0.293 V |
| VPARK | the same, own diode and divider | 120 kohm source, 2 pF | 0.293 V |
| VCM | the same, own diode and divider | 120 kohm source, 2 pF | 0.293 V |
| VOCM | 0.505 of VDD | rhigh divider (1 Mohm per leg), 5 pF, 1 Mohm, 10 pF | 0.606 V |

- Each diode (1/3 um) takes about 4 uA of a 5 uA half unit, and its divider the rest. The divider is a ratio of equal units, so the resistor corner drops out. The host's current enters only through the diode's current, which moves the levels by about +-12 mV for +-10 % of IBIAS.
- At that density the level rises by only 9 mV from -40 to 85 C (tt). The process corner is what is left: the levels sit near 0.31 to 0.32 V at ss and 0.26 to 0.29 V at ff. At slow_cold VREF03 stays within 3 mV of its former level, which matters for the tail of the input pair (see below).
- VPARK is built like VREF03 so that both track to mismatch, and a range change stays charge-neutral. VCM equals IIN's DC level in the same way.
- The centre of the output window follows VDD (the top of the swing is VDD less the PMOS cascode's fixed drop, the bottom is the folding-node level). Both ends move with the resistor corner and IBIAS in opposite directions by nearly the same amount, so the centre stays at 0.50 to 0.51 of VDD. VOCM is therefore a divider of VDD, and two RC sections of about 10 kHz together keep the supply off it.

## Output swing window

`swing_window` holds VOUT at VOCM - 0.22 V and VOCM + 0.22 V (full scale plus the servo's 20 mV) through an ideal transconductance into IIN, with the lock-in blocks loading the folding nodes, and prints vds - vdsat of the output branch. Every figure below is from the schematic, `signoff sim signoff/atalockin.toml swing_window --schematic --corner CORNER` for the first three rows and `signoff sim benches/crossings.toml swing_window --schematic --corner CORNER` for the rest. The same runs with the extracted input pair and bank agree to within 0.1 mV. All crossings are at 1.08 V. `ff_hot_low` and the `_res_` rows are at ff and 85 C, with the resistor corner and IBIAS in their names.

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

All values are in mV. The swing pushes xc1 at the low end and xq2 at the high end, and these two are centred within 16 mV of each other at every corner. Two cases are left that the levels cannot fix:

- With slow resistors and IBIAS at 11 uA the window is 415 mV wide (440 mV less 7 and 18), because both of its ends are drops of the amplifier's own 10 uA in rppd (15 kohm below VDD, 11.5 kohm above the sinks). No VOCM fits 440 mV there. Centred, both cascodes would sit 12 mV out of saturation.
- xm2 is out of saturation by up to 28 mV at ff and 85 C with fast resistors and low IBIAS, at both ends alike, because the 15 kohm drop across the mirror falls below its saturation voltage. VOCM does not move it.

Both belong to the amplifier's reference, which sets its drops as IBIAS times rppd.

## Spread over the corners

Same runs as above, in volts. VPARK and VCM stay within 1.3 mV of VREF03 at every corner. `xtailc` is vds - vdsat of the input pair's tail cascode in mV, with VOUT at the low end.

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

VREF03 spans 0.260 to 0.317 V over these runs, against 0.248 to 0.390 V with the former levels. The bias block alone at ss, -40 C, 1.08 V with slow resistors and 11 uA gives 0.325 V (scratch `bias_levels`, the block with ideal loads on `ib_*`).

## IBIAS pin

The host's current may be 9 to 11 uA. The pin sits one diode voltage plus 0.35 V above VSS: 0.69 V at tt and 10 uA, 0.79 V at slow_cold, and 0.84 V at ss, -40 C, 1.08 V with slow resistors and 11 uA (scratch `bias_levels`). The host's source must therefore work with 0.24 V between VDD and the pin at 1.08 V. The 0.35 V holds the copy's drain near the diode's own. With 25 kohm the pin fell by 0.1 V, but every block current fell by 5 % (9.38 against 9.84 uA at tt, scratch `bias_levels`), so the 35 kohm stays.

## Supply and noise

The supply gain to each level at 1.025 MHz (scratch `bias_supply`, the bias block alone, AC from VDD, MIM typical) is -59.1 to -72.8 dB for VOCM over the three corners, against -38.1 to -42.5 dB for the former current-source VOCM, -89.3 to -94.1 dB for VREF03 (-80.7 to -82.3 dB before) and about -57 dB for VCM and VPARK (-41.4 to -45.8 dB before). The DC servo passes VOCM on to the summing node, so the lower tone matters there. VOCM settles with a time constant of about 16 us, close to VREF03's 15 us. Noise at 1 MHz (scratch `bias_noise`, `.noise`) is 0.97 to 1.78 nV/rtHz on VREF03 (1.31 to 2.41 before) and 1.5 to 2.7 nV/rtHz on VOCM (about 127 nV/rtHz before).

Of the small benches that take the bias block, `charge_amp_loop` moved from 52.85 to 53.09 deg at tt and from 53.88 to 53.75 deg at slow_cold, and `noise` from 1.379 to 1.356 pA/rtHz at tt (`signoff sim`, extracted leaves). At the four new crossings `charge_amp_loop` gives 52.1 to 54.0 deg and `remodulator_block` 29.2 to 34.4 uA. The remodulator's peak follows its block current, so at 9 uA it falls just below the 30 uA that range B at 2 MHz needs.

The VREF03 filter fault (its three capacitors moved to the resistor's source side) reads 14.4 pA/rtHz in `noise` at tt on the new block, so `input_noise` still catches it.

## Design failures

- **Levels as IBIAS times rppd.** VOCM was 5 uA in 110 kohm and the others 5 uA in 60 kohm. At ff, 85 C, 1.08 V with slow resistors and 11 uA, VOCM was 0.717 V and xq2 sat 153 mV out of saturation at the top of the swing, and with fast resistors and 9 uA xc1 was 41 mV out at the bottom (`swing_window` on the former block). Fix: the ratios above.
- **VOCM centred from triode margins.** The first divider (0.51 of VDD) took the window's ends as VOUT plus the margins of the previous run, as if a margin moved with VOUT one to one also in triode. It left the slow-resistor corners 7 to 10 mV high. Fix: 0.505 of VDD from the margins of the new levels.
- **VREF03 high at ss.** The first level, 2/3 of a 1.4/3 um diode, was 0.330 V at slow_cold against 0.314 V before, where the tail cascode of the input pair already sat 10 mV out of saturation (the former block's `swing_window` deck with the tail printed, scratch `tail_before`). Fix: 3/5 of a 1/3 um diode, whose higher density makes the level fall in the cold (0.317 V at slow_cold). The tail cascode now reads -16 mV there with VOUT at the low end of the swing. It loses 0.95 mV per mV of VREF03 and reads 0 mV at 0.300 V (scratch `tail_vref03`, VREF03 forced in the slow_cold deck of `swing_window`).
- **Swing bench without an operating point.** An ideal servo of 1 mA/V straight into IIN left ngspice in a transient operating-point search at slow_cold that had not ended after 8 minutes. Fix: 10 uA/V, with 10 Mohm from IIN to VREF03.
