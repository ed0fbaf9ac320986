# Analog core

Figures are from the schematic unless a line says otherwise. Runs named `scratch` were made with `ngspice -b` outside `signoff` and CI.

## Charge amplifier

The amplifier is a PMOS-input folded cascode with its output on `fold1`, inverting from IIN to VOUT. It draws about 410 uA at tt. The input pair (`input_pair`, 2 x 96/0.3 um, wells on the tail) takes 150 uA a side, and each folding sink 250 uA, including 2 x 30 uA for the remodulators. Biases are fixed drops, not diodes from a rail:

- 10 uA from `ib` runs through 20 kohm to `vcn`, 11.5 kohm to the sink gate and a replica of the folding cascode, which puts the folding nodes near 0.17 V.
- `vcp` sits one gate voltage below a 15 kohm drop from VDD, so every PMOS unit has about 0.15 V across it at any supply.
- A second diode-side NMOS cascode keeps the mirror diode's supply swing off `fold2`. About 250 fF of MIM from VDD to the node between the two balances the output cascode.

VOUT carries the dominant pole, so the amplifier compensates its own output. A branch of 0.7 pF MIM behind 2.5 kohm of rppd from VOUT to ground lowers the unloaded crossover to 78 to 111 MHz over the corners (CI run N5, drawn core), and the resistor's zero at about 90 MHz adds phase lead there. At f0 the branch is a plain 0.7 pF, which the remodulators must drive (1.8 uA at full scale in range B at 2 MHz). The loop margin, worst over both ranges, 0 and 10 pF of source and no load or 2 pF on VOUT, is 52.3 to 55.4 deg over the corners with the drawn core (CI run N5), and 52.3 to 55.9 deg with the drawn pair alone. Range B with neither source nor load capacitance is worst. The gain margin at fast_hot is 24.9 dB, worst of the eight cases (scratch rerun of the bench's deck with the loop gain written out). gm1 at 0.55 V out is 2.15, 2.43 and 2.02 mS at tt, slow_cold and fast_hot (scratch `ca_sat`).

Each supply path got its own 1.025 MHz tone, input-referred (scratch `supply_paths`, range A, 10 pF, switches static). Over the three corners the PMOS cascode bias and mirror give -69.6 to -70.1 dB, VREF03 -79.8 to -83.1 dB, the remodulators -82.3 to -87.0 dB and all paths together -70.6 to -71.1 dB, under the -70 dB budget.

## Feedback bank

C1 is two 0.5 pF units from IIN to VOUT and C7 fourteen units from VOUT to node X. In range B two series 120/0.13 um NMOS switches join X to IIN. In range A their midpoint goes to VPARK, and a keeper of about 13 Mohm of rhigh behind a switch holds X there, so C7 keeps its charge across a range change.

## Sense amplifier

The sense amplifier measures IIN against VREF03 and drives both demodulators differentially, so no loop resistor touches IIN.

- A PMOS pair (2 x 60/0.2 um, wells on the tail) takes 48 uA a side. The IIN device drives `outn`, so `outp - outn` is in phase with v(iin) - v(vref03).
- Each output carries 18 uA in 16 kohm of rppd, the material of the resistor that sets VREF03, so the output common mode follows VREF03.
- Two anti-parallel 1.14 pF MIM capacitors across the outputs set the 3 MHz pole ahead of the mixers.

`sense_amp` loads it with both demodulators, switches static and VREF03 modelled as 500 kohm and 10 pF.

| Figure (`sense_amp`) | tt | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| Gain at 1 MHz | 8.82 | 10.73 | 7.18 | about 10 |
| Phase at 1 MHz (deg) | -18.1 | -20.9 | -14.9 | |
| -3 dB frequency (MHz) | 3.04 | 2.60 | 3.73 | near 3 |
| Input capacitance at 1 MHz (fF) | 85.5 | 85.4 | 91.5 | under 100 |
| Input noise at 1 MHz (nV/rtHz) | 12.5 | 10.7 | 13.9 | at most 5 |
| VDD tone at the input (dB) | -85.0 | -78.4 | -86.3 | below -74 |
| Supply current (uA) | 116.5 | 111.4 | 120.0 | 120 |

The noise is mostly the pair's flicker noise. Pairs from 24/0.4 to 160/0.13 um (scratch `sa`, tt) never went below 12 nV/rtHz at 0.1 pF.

## Demodulator

Each demodulator has three rppd resistor pairs from the sense outputs, 785, 555 and 785 kohm, at -45, 0 and +45 deg (I) or 45, 90 and 135 deg (Q), commutated by minimum NMOS switches onto the integrator inputs. The rppd tracks the sense loads, so A/R hardly moves. Each branch node carries 200 fF against switch charge.

## Lock-in loop

The crossover is A 2.29 gm_r / (gm1 R C_int), with A the sense gain at f0, R the weight-1 resistor and 2.29 = (4 sqrt2 / pi)(4 / pi). A/(R C_int) moves by -1 to +2 % over the corners. `lockin_loop` reads the acquisition after `hold` in both ranges of `function`, where a negative rotation means a leading loop. Schematic, CI run of commit 1d2a3a3:

| Corner | Crossover A / B (kHz) | Rotation A / B (deg) | Margin (deg) | Settling from reset (us) |
|---|---|---|---|---|
| tt | 49.7 / 49.1 | -12.2 / -14.0 | 76.0 | 38 |
| slow_cold | 47.1 / 45.3 | -9.6 / -11.0 | 79.1 | 37 |
| fast_hot | 48.9 / 48.8 | -15.3 / -15.4 | 74.6 | 39 |

The plant lags by about 5, 31 and 58 deg at 200 kHz, 1 and 2 MHz (`lockin_plant`, tt), so the remodulators run 45 deg ahead, I on the complement of `lo135` and Q on `lo45`. The open plant's rotation from `make lockin_sweep` (positive where it lags):

| f0 | tt A / B (deg) | slow_cold A / B (deg) | fast_hot A / B (deg) |
|---|---|---|---|
| 200 kHz | -38.8 / -39.6 | -38.3 / -38.9 | -39.4 / -40.4 |
| 1 MHz | -12.7 / -16.7 | | |
| 2 MHz | 15.5 / 7.7 | 18.7 / 12.0 | 11.0 / 2.2 |

The worst margin is 49.6 deg (200 kHz, fast_hot, range B). The advance raised the range-B error of `function` at tt from 0.140 % to 0.245 %. Each remodulator now switches on the other channel's demodulator edges and may couple charge into it.

### Noise and supply tone

In the lock-in band the sensing path's noise reaches IIN times 2 pi f0 and the 19 pF of range B. At tt with A = 8.8 the estimate is 1.49 pA/rtHz from the 785 kohm resistors, 1.50 from the sense amplifier and 0.36 from VREF03 at its 3 nV/rtHz budget, 2.15 pA/rtHz in all, above the 2 pA/rtHz allowed. 523 kohm with 22 pF integrating capacitors would give 1.97 pA/rtHz.

The static `input_noise` (`noise`, range B, 10 pF) gives 1.37 pA/rtHz at tt, of whose power the input pair gives 44 %, the sinks 24 %, the cascodes and mirror 11 %, the remodulators 10 %, the servo 6 % and the rest 5 % (scratch script, same deck).

`supply_tone` gave 42.8 dB at tt, 40.7 dB at slow_cold and 44.3 dB at fast_hot on the schematic (CI of 1d2a3a3). The amplifier's own paths, VREF03 at the input pair (-74.7 to -77.2 dB) and the sense amplifier's tone (about 7 uV at its output) make up the rest.

## Remodulator

A switch quad commutates the integrator outputs into a PMOS pair (32/0.5 um) on the folding nodes. Each device has its own 30 uA tail, so the 0.6 kohm of degeneration carries no DC and the tails keep their headroom at 1.08 V. The block draws about 77 uA at tt.

| Corner | f0 current at 70 mV, uA (`remodulator_block`) | Conversion at 10 mV, uA/V (scratch `remod_f0`) | Tail vds - vdsat (mV) |
|---|---|---|---|
| tt | 33.1 | 491 | 274 |
| slow_cold | 34.7 | 521 | 121 |
| fast_hot | 32.2 | 475 | 443 |
| ff, 85 C, 1.08 V | 31.6 | 466 | 206 |

Range B at 2 MHz needs up to 30 uA at f0 with 2 pF on VOUT, and about 1.8 uA more for the amplifier's output compensation. The conversion over gm1 is 0.215 to 0.235, because both pairs run from one reference.

## DC servo

An integrator compares VOUT with VOCM, and a V-to-I and a 16:1 subthreshold attenuator sink the DUT's DC current from IIN against a fixed 150 nA source. This covers +-50 nA at every corner. The sampler, the held average, the pair and their benches are described in the DC servo notes.

## Sweeps beyond CI

These make targets run on the schematic, outside CI. `make crossings` runs each block's shortest bench at the seven crossings of `benches/crossings.toml`. With the output compensation `charge_amp_loop` gives 48.4 to 54.5 deg at all seven, worst at ff, 85 C, 1.08 V with slow resistors and 11 uA (`signoff sim benches/crossings.toml charge_amp_loop`, extracted pair and bank). Before the bias levels changed, ss, -40 C, 1.08 V with fast passives and ff, 85 C, 1.08 V with either passive corner gave 70.4 to 83.3 deg (`integrator_loop`), 0.137 to 0.168 % (`error_a_res`) and at least 31.6 uA (`remodulator_block`). `make mismatch` (`zero_input`, 30 fixed-seed samples, tt) gave 0.0066 to 0.208 mV at f0, standard deviation 0.049 mV.

`make lockin_sweep` at 200 kHz on the final servo (`signoff sim benches/sweeps.toml lockin_sweep --corner tt,slow_cold,fast_hot --at f0=200k --at range_first=0,1`, schematic with the extracted leaves) gives a loop error of 0.435 / 0.410 % at tt, 0.364 / 0.374 % at slow_cold and 0.499 / 0.451 % at fast_hot (range A / B), against 1.55 % (A) and 1.30 % (B) at fast_hot with the servo's earlier continuous pair. These figures are the post's diagnostic lines. Its acquisition measurement then stops in every case (fewer than three windows between 0.2 % and 5 % of the final phasor after 82 us), so the sweep gives no settle time or lock-in margin at 200 kHz. The 2 MHz half of the sweep was not rerun on this servo.

`make lockin_sweep` (one range from reset, capacitive DUT, full scale) gives the loop error, and at 2 MHz the settling time and margin:

| f0, range | tt | slow_cold | fast_hot |
|---|---|---|---|
| 200 kHz, A | 0.831 % | 0.450 % | 1.550 % |
| 200 kHz, B | 0.737 % | 0.386 % | 1.300 % |
| 2 MHz, A | 0.276 %, 34 us, 71.1 deg | 0.248 %, 34.5 us, 67.9 deg | 0.313 %, 33.5 us, 75.4 deg |
| 2 MHz, B | 0.251 %, 31 us, 80.8 deg | 0.359 %, 31.5 us, 75.9 deg | 0.214 %, 30 us, 86.0 deg |

The 200 kHz error at fast_hot is in magnitude (VOUT 0.4 to 1.5 % high within 0.26 deg of the ideal phase), so it is no leak across Cf. It has not been traced, nor has VOUT's mean sitting 26 mV below VOCM in range B of `function` at slow_cold.

## Design failures

Figures are from scratch runs of the schematic before each fix unless a run is named.

- **Low gain.** An 8-finger sink against a 2 um reference carried 309 instead of 240 uA and put the mirror into triode. Fix: equal finger widths in every mirror.
- **Swing at low supply.** `vcp` from a diode cost 0.12 V of swing at 1.08 V. Fix: fixed drops through cascode replicas.
- **Supply tone through the mirror diode.** Its cascode passed 3 % of VDD to `fold2` (-47.5 dB). Fix: a second diode-side cascode (-64.5 dB), 1 um cascodes and the balancing MIM.
- **VREF03 through the bias units.** Units with 0.12 V across them against 0.19 V of vdsat moved VREF03 by 12 mV/V. Fix: half the current density.
- **Demodulator switch charge.** Opening switches dumped charge into the other integrator input (0.6 to 1.2 % in range A). Fix: 200 fF per branch node (0.1 %, scratch `exp_vi`, ideal clocks).
- **Harmonic folding.** The 7th and 9th harmonics left about 0.1 %. Fix: the 3 MHz pole.
- **Supply tone through the demodulator resistors.** They tied IIN to virtual grounds that followed VDD by 24 % (`supply_tone` -16.8 dB, tt). Fix: the sense amplifier.
- **Lock-in crossover.** The loop crossed at 120 to 139 kHz (`function`, tt). Fix: resistors 1.5 times larger and C_int at 14.7 pF.
- **Servo DC gain.** A loaded transconductor left VOUT's DC at 0.485 to 0.806 V. Fix: the integrator.
- **Latch after a supply ramp.** With the sampler stopped at the release, the I integrator railed. Fix: the sampled loop runs on after `hold`.
- **Margin with no load on VOUT.** `charge_amp_loop` held VOUT at the 2 pF maximum, which set the dominant pole. Unloaded, range B with no source capacitance crossed near 107 MHz with 39.6 deg at tt (38.1 deg in the input_pair configuration, `signoff sim`). A plain MIM on VOUT needed 1.4 pF for 46.3 deg at fast_hot (1.0 pF gave 43.6 deg). Fix: 0.7 pF behind 2.5 kohm, 52.5 deg at fast_hot in the input_pair configuration (scratch copies, `signoff sim`), and the bench now runs no load and 2 pF.
