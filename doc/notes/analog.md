# Analog core

These notes cover the charge amplifier, the feedback bank, the sense amplifier, the demodulators, the remodulators, the DC servo, the bias block and the top level. The integrator and the clock path have notes of their own. Figures are from the schematic unless a line says otherwise, and each names the run that made it. Runs named `scratch` were made with `ngspice -b` in a scratch folder with the kit's tt libraries, not through `signoff`, and are not repeated in CI.

## Charge amplifier

The amplifier is a PMOS-input folded cascode with a single-ended output. The input pair (`input_pair`, 2 x 96/0.3 um, wells on the tail) takes 150 uA a side from a 300 uA cascoded tail. The folding sinks carry 250 uA each: the pair's 150 uA, 2 x 30 uA from the remodulator pairs and 40 uA for the cascode branch. The output branch sits on `fold1`, the side of the IIN-gated device, so the amplifier inverts from IIN to VOUT. The amplifier draws about 410 uA at tt, its 10 uA on `ib` included.

Every bias is set by a fixed drop instead of a diode from a rail:

- The 10 uA on `ib` runs through 20 kohm to `vcn`, through 11.5 kohm to the sink gate, and down through a replica of the folding cascode into a sink unit. The replica holds the sink unit's drain at the folding-node level, so every sink copies exactly, and the folding nodes sit near 0.17 V.
- `vcp` sits one cascode gate voltage below 15 kohm from VDD that carries 10 uA. Every PMOS unit (tail, tail reference, output mirror) then has about 0.15 V across it at any supply, and the top of VOUT's swing is VDD less 0.15 V less one saturation voltage.
- The mirror's diode side has a second NMOS cascode, biased from the `ib` pin 0.2 V above `vcn`. The diode follows VDD, and without it that swing reached `fold2` and turned into an offset current through the sink (see Design failures).
- A MIM capacitor of about 250 fF from VDD to the node between the two diode-side cascodes balances the drain and overlap capacitance of the output cascode, which couples the supply into VOUT (see Design failures).

Devices are in weak or moderate inversion so that the saturation voltages fit in 1.08 V. The output branch is checked at both ends of the 0.3 to 0.8 V swing with the servo replaced by an ideal one that sets VOUT (scratch `ca_sat`, bias block, amplifier, bank in range A, 10 pF source, both remodulators with static switches). The table gives vds - vdsat in mV, with vdsat as reported by the PSP model.

| Device | slow_cold, 0.3 V | slow_cold, 0.8 V | ff, 85 C, 1.08 V, 0.3 V | ff, 85 C, 1.08 V, 0.8 V |
|---|---|---|---|---|
| sink `xs1` | 52 | 64 | 15 | 30 |
| NMOS cascode `xc1` | 60 | 550 | 5 | 491 |
| PMOS cascode `xq2` | 537 | 41 | 502 | 6 |
| PMOS mirror `xm2` | 43 | 36 | -9 | -16 |
| tail unit | 33 | 33 | -21 | -20 |
| tail cascode | -10 | -9 | 134 | 135 |

The PSP saturation voltage of these devices does not fall below about 0.14 V at 85 C even in weak inversion, so at ff, 85 C and 1.08 V the two PMOS devices need 0.29 V where the swing leaves 0.28 V. The top of the saturated swing there is about 0.79 V, and the mirror is 9 mV short even at 0.3 V because the resistor that sets its drop is at its low corner. The tail cascode is short of saturation by about 10 mV at slow_cold, where the tail node rises to 0.86 V, and the tail unit by about 20 mV at ff, 85 C, 1.08 V. Both still copy the reference, whose devices sit at the same voltages.

- Charge-amplifier loop, worst over both ranges and 0 and 10 pF source capacitance: 55.6 deg at tt and 60.3 deg at fast_hot, crossings from 5.3 MHz (range A, 10 pF) to 68 MHz (range B, 0 pF) (`charge_amp_loop`). At slow_cold the bench's operating point does not converge with the present DC servo, ngspice falls back to a transient operating point, and VREF03 behind its 15 us filter is left near 0.1 V, so range A shows no crossing (range B gives 53.4 deg). The same deck with the servo replaced by an ideal integrator converges and gives 53.8 deg, crossing at 80 MHz (scratch `loop_ideal_servo`, slow_cold).
- Pair transconductance gm1 at 0.55 V out: 2.15 mS at tt, 2.43 mS at slow_cold, 2.02 mS at fast_hot and 2.01 mS at ff, 85 C, 1.08 V (scratch `ca_sat`).
- Whole loop at tt with these blocks and the present sensing path and servo: `error_b_res` 0.034 %, `function` 0.270 % in range A and 0.042 % in range B, settled after 41 us, 0.940 mW. In the last chopper period VOUT swings from 0.38 to 0.78 V in range A and from 0.35 to 0.76 V in range B (`function` waveform).

### Supply paths

Each path below was given its own supply with a 1 V AC tone at 1.025 MHz, all others held clean (scratch `supply_paths`, same netlist as `ca_sat`, range A, 10 pF source, `hold` high and switches static, so the lock-in loop is open). A path that uses a VDD-referred gate carries its own copy of that reference, so no path is the small difference of two large ones: the tail has its own `vcp` leg, and VREF03, `ib_ca` and the other bias outputs each come from their own copy of the bias block. The output tone is for the 10 mV of the specification's 20 mVpp. The input-referred figure divides by the gain from VREF03 to VOUT (10.4 at tt, 9.7 at slow_cold, 11.3 at fast_hot). The supply budget of the architecture (Budgets, Supply tone) allows each path a sixth of the 0.16 mV that 36 dB leaves at the output, about 27 uV, and the amplifier's own paths together -70 dB input-referred, which the lock-in loop divides by only 1.2 to 2.

Each cell gives the output tone and the input-referred rejection.

| Path | tt | slow_cold | fast_hot |
|---|---|---|---|
| Amplifier tail and its reference | 3.7 uV, -89.0 dB | 4.8 uV, -86.1 dB | 5.1 uV, -86.9 dB |
| Folding sinks and `vcn` (`ib_ca`) | 1.8 uV, -95.5 dB | 1.3 uV, -97.5 dB | 2.5 uV, -93.3 dB |
| PMOS cascode bias and output mirror | 33.0 uV, -70.0 dB | 32.4 uV, -69.6 dB | 35.2 uV, -70.1 dB |
| VREF03 | 8.4 uV, -81.9 dB | 6.8 uV, -83.1 dB | 11.6 uV, -79.8 dB |
| Remodulators (2) | 5.5 uV, -85.6 dB | 7.5 uV, -82.3 dB | 5.1 uV, -87.0 dB |
| Bias block, other outputs | 1.5 uV, -96.8 dB | 1.7 uV, -95.4 dB | 1.8 uV, -96.0 dB |
| Amplifier own paths together | 29.1 uV, -71.1 dB | 28.1 uV, -70.8 dB | 33.3 uV, -70.6 dB |
| Sum of the paths | 35.3 uV, -69.4 dB | 33.0 uV, -69.4 dB | 41.2 uV, -68.8 dB |
| Whole block, one supply | 32.5 uV, -70.1 dB | 29.4 uV, -70.4 dB | 38.2 uV, -69.4 dB |

The whole-block row is the same circuit with one supply. The amplifier's own paths together stay below -70 dB at every corner. The PMOS mirror group alone is above a sixth of 0.16 mV, at 32 to 35 uV, but it partly cancels against the tail and the remodulators. VREF03's own leg is below its -74 dB budget at every corner, and so is VREF03 as the input pair sees it, with the amplifier's own coupling through the reference device of the pair (-77.2 dB at tt, -74.7 dB at slow_cold, -76.9 dB at fast_hot). The figures are static and take no account of the sense amplifier, which sees VREF03 too.

## Feedback bank

C1 is two 0.5 pF units across IIN and VOUT. C7 is fourteen units from VOUT to node X. IIN and X sit on the top plates, which face away from the substrate and the routing below, and VOUT on the bottom plates. In range B two series NMOS switches of 120/0.13 um join X to IIN. In range A their midpoint is shunted to VPARK by a small switch, and X rests at VPARK (0.3 V) through a keeper of two 0.15/10 um devices in series, which leaves it above 1 Mohm, so C7 follows VOUT at f0 and does not load it. X sits at 0.3 V in both ranges, so C7 keeps its charge when the range changes and VOUT's DC does not move. The bank is a block of its own at the top level, so the loop bench can break the amplifier loop between the amplifier output and the bank.

## Sense amplifier

The sense amplifier measures IIN against VREF03 and drives both demodulators differentially, so no resistor of the lock-in loop touches IIN and the integrators' common mode cannot reach it. Within its band the lock-in loop now holds IIN at VREF03.

- A PMOS pair (2 x 60/0.2 um, wells on the tail) takes 48 uA a side from a 100 uA tail. The IIN device drives `outn`, so `outp - outn` is in phase with v(iin) - v(vref03), and the loop keeps the sign it had when the demodulators took IIN itself.
- PMOS cascodes with their gates on VSS hold the pair drains near 0.5 V. Without them the gate-drain capacitance of the pair saw the output swing, and the input capacitance was 156 fF instead of 90 fF (scratch `sa`, tt, an earlier 80/0.13 um pair).
- Each output carries 18 uA in a 16 kohm rppd to VSS and 30 uA in an NMOS sink. A resistor alone would have to drop the 0.3 V output common mode at the whole side current, about 6 kohm, and the gain would be near 4 with the gm of the pair. The rppd is the material of the 30 kohm that sets VREF03, so the output common mode follows VREF03 over the resistor corners.
- Two anti-parallel 1.14 pF MIM capacitors across the outputs set the pole near 3 MHz, the harmonic filter ahead of the mixers. Facing opposite ways, they load both outputs with the same bottom plate.
- The 10 uA on `ib_sa` enters a 30 kohm rppd in series with an NMOS diode. The copy into the VDD-referred PMOS unit is cascoded from `ib`, which sits 0.3 V above the diode.

The `sense_amp` bench loads the amplifier with both demodulators, their switches static, into 0.3 V sources in place of the integrator inputs. VREF03 is modelled by the bias block's 500 kohm and 10 pF, with the resistor made noiseless, and IIN by an ideal source. The supply tone at the differential output is referred to the input through the gain at 1 MHz.

| Figure (`sense_amp`) | tt | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| Gain at 1 MHz | 8.82 | 10.73 | 7.18 | about 10 |
| Phase at 1 MHz (deg) | -18.1 | -20.9 | -14.9 | |
| -3 dB frequency (MHz) | 3.04 | 2.60 | 3.73 | near 3 |
| Output common mode (V) | 0.292 | 0.290 | 0.283 | 0.3 |
| Input capacitance at 1 MHz (fF) | 85.5 | 85.4 | 91.5 | under 100 |
| Input noise at 1 MHz (nV/rtHz) | 12.5 | 10.7 | 13.9 | at most 5 |
| VDD tone at the output referred to the input, 1 MHz (dB) | -85.0 | -78.4 | -86.3 | below -74 |
| Supply current with the 10 uA into `ib` (uA) | 116.5 | 111.4 | 120.0 | 120 |

The sense amplifier on IIN lowers the charge amplifier's worst margin from 67.6 deg to 62.4 deg at tt (`charge_amp_loop`, range B without source capacitance, crossing near 68 MHz), and to 65.0 deg at slow_cold and 62.9 deg at fast_hot.

The gain moves with the gm/Id of the pair over temperature and with the rppd load over the resistor corners. The demodulator resistors are rppd too, so the crossover term A/(R C_int) moves much less than the gain (see the lock-in loop below).

The input noise misses the 5 nV/rtHz target by a factor of 2.5. At 1 MHz it is mostly flicker noise of the pair, about 11 nV/rtHz over a thermal floor near 6.5 nV/rtHz (scratch `sa`, noise from 10 kHz to 100 MHz, tt). The flicker noise of the sinks, the loads and the cascodes is negligible, which we checked by replacing each with an ideal element. Flicker noise falls only with gate area, which adds input capacitance about as fast. Over pairs from 24/0.4 to 160/0.13 um at tt, the noise at 0.1 pF never went below 12 nV/rtHz, and a longer channel gave slightly less noise per femtofarad than the minimum length (72/0.13 um: 13.6 nV/rtHz at 85 fF, 60/0.2 um: 12.5 nV/rtHz at 86 fF). More current lowers only the thermal part, and the budget is spent.

## Demodulator

Each demodulator has three resistor pairs from `inp` and `inn` (the sense amplifier outputs), of 785, 555 and 785 kohm (weights 1 : sqrt 2 : 1), at -45, 0 and +45 degrees (I) or 45, 90 and 135 degrees (Q). Each pair is commutated by a quad of minimum-size NMOS switches. With the LO high the `inp` resistor goes to `outp` and the `inn` resistor to `outn`, and with the LO low they are crossed. A common mode on `inp` and `inn` reaches both integrator inputs alike and cancels. The 20 kohm and 2.65 pF filter that sat on IIN was removed, because the sense amplifier's output pole does its work.

- The resistors are rppd, like the sense amplifier loads, so that A/R does not follow the resistor corners. rhigh moved from -35 % (bcs, 85 C) to +45 % (wcs, -40 C) in a scratch run, against +-9 % for rppd.
- Every resistor is two segments (771.8 um or 545.7 um), to stay within the 1 mm that the PCell draws. The ratio was set with the heads counted, 1.4145 in a scratch operating point at tt.
- Each branch node keeps its 200 fF capacitor. In the break-before-make gap the two nodes of a pair both float, and the charge that their opening switches leave behind is handed to the opposite integrator inputs. The two charges are alike, so they arrive as common mode and the first-order error of the single-ended design cancels. What is left still matters: without the capacitors `error_a_res` gave 0.350 % against 0.260 % with them (scratch `nocap`, tt, 563 kohm resistors, the first amplifier), so they stay.

## Lock-in loop

The crossover is A 2.29 gm_r / (gm1 R C_int), where A is the sense gain at f0, R the weight-1 resistor and 2.29 = (4 sqrt2 / pi)(4 / pi) the conversion of the three-branch mixer and the square-wave remodulator. The integrating capacitors are 14.7 pF (see the integrator notes), so the gain of about 9 is taken out by C_int rather than by R, and the resistor noise referred to IIN falls with the gain.

The `lockin_loop` row reads the crossover and the rotation from the acquisition after `hold` in both ranges of `function` (see the measurement notes). The figures below come from the `function` runs of the last whole CI run (`.ci/run` on a clean clone), on the schematic, with the derotated remodulators. A negative rotation means that the loop leads, because the 45 deg advance is more than the plant's lag at 1 MHz.

| Corner | Crossover A / B (kHz) | Rotation A / B (deg) | Margin (deg) | Settling to 0.1 % from reset (us) | Loop error A / B |
|---|---|---|---|---|---|
| tt | 49.7 / 49.1 | -12.2 / -14.0 | 76.0 | 38 | 0.107 / 0.245 % |
| slow_cold | 47.1 / 45.3 | -9.6 / -11.0 | 79.1 | 37 | 0.099 / 0.285 % |
| fast_hot | 48.9 / 48.8 | -15.3 / -15.4 | 74.6 | 39 | 0.129 / 0.246 % |

The sense gain, the rppd and the MIM capacitance move together over the corners, so A/(R C_int) moves by only -1 % to +2 %. The spread that is left comes from gm_r/gm1 and the rotation.

### Derotation

The plant from remodulator to demodulator lags by about 5 deg at 200 kHz, 31 deg at 1 MHz and 58 deg at 2 MHz (`lockin_plant` at tt with the remodulators on the demodulators' own phases). The lag grows with f0 because it comes from the sense amplifier's 3 MHz pole, the amplifier's phase at f0 and the LO retiming. The remodulators therefore run 45 deg ahead of their demodulators, I on the complement of `lo135` and Q on `lo45`. In terms of the fundamental this is the fixed cross-coupling cos 45 I + sin 45 Q that the plan keeps for this case, made by the LO timing alone, with no device and no current added. The rotation then stays within 45 deg from 200 kHz to 2 MHz at every corner in both ranges, at 1 MHz by the closed-loop fit. `make lockin_sweep` (open plant, positive where the plant lags) gave:

| f0 | tt A / B (deg) | slow_cold A / B (deg) | fast_hot A / B (deg) |
|---|---|---|---|
| 200 kHz | -38.8 / -39.6 | -38.3 / -38.9 | -39.4 / -40.4 |
| 1 MHz | -12.7 / -16.7 | | |
| 2 MHz | 15.5 / 7.7 | 18.7 / 12.0 | 11.0 / 2.2 |

The worst margin is 49.6 deg (200 kHz, fast_hot, range B). At 1 MHz only tt was run on the open plant. The closed-loop fit of `function` agrees there, with -12.2 and -14.0 deg against the open plant's -12.7 and -16.7 deg, and gives the other corners in the table above. The margin at tt is 76.0 deg against 58.5 deg before. The same runs without the advance gave 31.1 deg at 1 MHz and 58.5 deg at 2 MHz, so the advance takes off 44 deg. Settling from reset fell from 40 to 38 us at tt.

The loop error in range B of `function` rose with the advance, from 0.140 % to 0.245 % at tt and from 0.189 % to 0.285 % at slow_cold (`signoff sim signoff/atalockin.toml function --corner tt,slow_cold`). `error_a_cap` at tt stayed at 0.091 %. Over the three corners of the whole CI run, the worst figure of `error_b_cap` rose from 0.228 % to 0.328 %, of `error_b_res` from 0.147 % to 0.254 % and of `error_a_res` from 0.087 % to 0.166 %, while `error_a_cap` stayed below 0.1 %. Each remodulator now switches on the edges of one branch of the other channel's demodulator, where before its edges fell between them, which may let its switching charge reach the other channel. We have not confirmed this.

The advance was tried the other way first (I on `lo45`, Q on `lo135`): at 2 MHz the loop then turned by about 100 deg and `lockin_sweep` found 4.2 % still left at the end of the run.

In the lock-in band IIN carries the noise of the sensing path. Referred to IIN, the demodulator resistors give sqrt(4kTR)/A, which does not depend on C_int once R is chosen, and the current is that voltage times 2 pi f0 times the 19 pF on IIN in range B. At tt with A = 8.8 this estimate is:

| Source | Referred to IIN (pA/rtHz) |
|---|---|
| Demodulator resistors (785 kohm) | 1.49 |
| Sense amplifier, 12.5 nV/rtHz | 1.50 |
| VREF03 at the 3 nV/rtHz of its budget | 0.36 |
| Sum of squares | 2.15 |

This exceeds the 2 pA/rtHz that the plan holds the in-band estimate to. The resistors were raised from 523 kohm to keep the crossover in its window (see Design failures), and their term rose by sqrt(1.5). Keeping 523 kohm with 22 pF integrating capacitors would bring the sum back to 1.97 pA/rtHz at the cost of 30 pF more MIM per integrator. The static `.noise` row cannot see these terms.

### Noise by device group

`input_noise` (`noise`, range B, 10 pF, switches static) gives 1.37 pA/rtHz at tt, 1.21 at slow_cold and 1.49 at fast_hot. The split below comes from the same deck with `noise ... dec 1 1meg 1meg 1` and ngspice's per-device output, grouped by a scratch script (tt, not repeated in CI). The shares add in power.

| Group | pA/rtHz | Share |
|---|---|---|
| amplifier input pair | 0.908 | 43.9 % |
| amplifier folding sinks | 0.664 | 23.5 % |
| amplifier cascodes and mirror | 0.461 | 11.3 % |
| remodulators | 0.434 | 10.0 % |
| DC servo | 0.343 | 6.2 % |
| bias, other outputs | 0.245 | 3.2 % |
| VREF03 path | 0.179 | 1.7 % |
| amplifier bias, feedback bank, tail, sense amplifier | 0.067 | 0.3 % |

The demodulators and integrators give nothing here, because the static switches leave the resistors facing virtual grounds that the integrators hold at DC.

### Supply tone

`supply_tone` gives 42.8 dB at tt, 40.7 dB at slow_cold and 44.3 dB at fast_hot with the crossover above (same run). Before the crossover was lowered, when it sat near 138 kHz, the three corners gave 43.5, 41.2 and 44.4 dB (`signoff sim ... supply_tone --corner tt,slow_cold,fast_hot`), so the lower crossover costs less than 1 dB. The first design gave -16.8 dB at tt with the resistor taps on IIN.

- The amplifier's own input-referred paths together are -71.1, -70.8 and -70.6 dB at the three corners (see Supply paths), and VREF03 as the input pair sees it is -77.2, -74.7 and -76.9 dB.
- The sense amplifier's own tone, -85 dB referred to its input at tt, adds about 7 uV at the output.
- With the first amplifier and the sensing path alone rebuilt, the tone was 31.96 dB at tt. The amplifier's paths then dominated, with IIN - VREF03 moving by -47.5 dB in an AC run in reset (scratch `hold_ac`).

## Remodulator

A switch quad commutates the integrator outputs at 0 degrees (I) or 90 degrees (Q) into a PMOS pair whose drains join the two folding nodes. Each pair device (32/0.5 um, well on its own source) has its own 30 uA tail, and 0.6 kohm between the two sources degenerates the pair. The degeneration carries no DC, so the tails keep their headroom at 1.08 V. The block draws about 77 uA at tt with its 10 uA on `ib`. The output current is the difference of the two drain currents, because the amplifier's mirror turns the `fold2` share around.

The f0 current for a static 70 mV between the integrator outputs, with LO at 1 MHz through 50 ohm with 1 ns edges and the folding nodes held at 0.16 V, comes from `remodulator_block`. The crossing and the 10 mV column come from scratch `remod_f0`, the same circuit with a Fourier analysis of the last period.

| Corner | f0 current, 70 mV | Conversion at 10 mV | Tail vds - vdsat, 70 mV in |
|---|---|---|---|
| tt | 33.1 uA | 491 uA/V | 274 mV |
| slow_cold | 34.7 uA | 521 uA/V | 121 mV |
| fast_hot | 32.2 uA | 475 uA/V | 443 mV |
| ff, 85 C, 1.08 V | 31.6 uA | 466 uA/V | 206 mV |

Range B at 2 MHz needs 30 uA at f0. The conversion compresses by about 4 % from 10 mV to 70 mV. gm_r follows gm1 because both pairs run in weak to moderate inversion from the same 10 uA. The ratio of the 10 mV conversion to gm1 is 0.228 at tt, 0.215 at slow_cold, 0.235 at fast_hot and 0.232 at ff, 85 C, 1.08 V, so it holds within 6 % of its typical value.

## DC servo

The servo holds VOUT's DC at VOCM by sinking the DUT's DC current from IIN. An integrator compares VOUT with VOCM, a V-to-I turns its output into a current of a few microamperes, and a 16:1 subthreshold attenuator sinks a sixteenth of it from IIN against a fixed 150 nA source whose gate is referred to VDD. The sink covers about 50 to 250 nA, which takes the DUT currents of +-50 nA at every corner with the integrator output between 0.35 and 0.85 V.

- The integrator is a two-stage amplifier (1 uA and 2 uA) with 24.6 pF (three 8.2 pF MIM units) in series with Rz = 625 kohm as feedback, and 1.6 pF across both. Its input node sits at VOCM, so its DC gain is the amplifier's, and VOUT settles within a few millivolts of VOCM whatever the DUT current.
- Besides the sampler, VOUT reaches the integrator continuously through a 40 kHz low-pass (3.2 Mohm, 1.2 pF) and 25.6 Mohm of rhigh in eight 1 mm segments. The same filtered VOUT drives a weak-inversion PMOS pair whose output current adds to the V-to-I current ahead of the attenuator. Its tail is 100 nA in range A and 800 nA in range B, so the proportional gain follows Cf.
- The V-to-I is a 0.5/2 um NMOS over 120 kohm of rppd. Its threshold puts the integrator output between about 0.35 V and 0.85 V over the whole sink range at every corner.
- Two back-to-back MOS diodes across the input resistor conduct only when the filtered error exceeds about 0.3 V. After a supply ramp they pass about 100 nA into the integrator, which through Rz cuts the sink off at once.

### Sampler

The generator runs the servo's sampler from the third LO period after reset and does not stop it at the release of `hold`. Capacitor C1 tracks VOUT from 135 to 180 degrees of the LO period and C2 from 315 to 360 degrees, and both are dumped into the integrator input from 45 to 90 degrees of the next period (0.5 pF each, 4 pF in range B). The two samples are half a period apart, so their sum holds no f0 and no odd harmonic of f0, and the integrator output moves once a period by a step proportional to the averaged error, with no f0 in it. The charge per period is 2 Cs times the error whatever f0 is, so the loop crosses over at a fixed fraction of f0, about f0/30 in the averaged AC runs below. The continuous paths still pass what the 40 kHz low-pass leaves of f0, by the design values about 0.7 nA at IIN in range A and 6 nA in range B at full scale. Rz turns each charge packet into the proportional term of the loop and the 1.6 pF spreads it over about 1 us.

We chose two samples per period instead of an integrate-and-dump pair clocked at f0/2. Both meet the same rules (no f0 on the sink, a crossover that scales with f0, no change of current scale at the release), and two samples need only three windows from the existing LO phases. The difference is that even harmonics of VOUT alias to DC in the samples, so VOUT's DC can move by up to the amplitude of its second harmonic, which has not been measured.

Nothing in the servo changes at the release of `hold`, so its state and its sink current carry across it. An earlier cut stopped the dumps before the release, and the proportional term of the sampled loop (about 0.33 uS times the averaged error at IIN in range A) left with them (see Design failures). The loop of normal operation is therefore the sampled loop, with a crossover near 33 kHz at 1 MHz instead of the 200 Hz of the plan, and the continuous paths add to it only a little. The sampler's track switches load VOUT with 0.5 pF (4 pF in range B) for 45 degrees twice a period. That charge is drawn through the amplifier's output and not through Cf, so it does not enter the loop error to first order. The loop-error rows were met with the sampler running (see Sign-off of the joined blocks).

### Results

All figures are from the schematic. Loop figures come from `servo_loop` at each corner (`signoff sim signoff/atalockin.toml servo_loop --corner CORNER`), with both ranges, DUT DC currents of -50, 0 and +50 nA, the averaged sampler (1 Mohm in range A, 125 kohm in range B, at 1 MHz) in every case, and every operating point converged by Newton iteration.

| Corner | Worst margin | Crossover, range A / B | VOUT - VOCM over +-50 nA | Integrator output over +-50 nA |
|---|---|---|---|---|
| tt | 58.0 deg (range A, +50 nA) | 34 to 37 kHz / 33 to 36 kHz | -0.49 to -0.20 mV | 0.80 to 0.49 V |
| slow_cold | 56.0 deg (range B, -50 nA) | 34 to 39 kHz / 33 to 38 kHz | -0.77 to -0.46 mV | 0.86 to 0.51 V |
| fast_hot | 56.0 deg (range A, +50 nA) | 33 to 36 kHz / 32 to 34 kHz | -0.30 to 0.00 mV | 0.79 to 0.44 V |

With four units of Ci the same cases gave 60.0 deg at tt, 57.8 deg at slow_cold and 59.3 deg at fast_hot.

`dc_leak` at tt (`signoff sim signoff/atalockin.toml dc_leak --corner tt`) gives `gain_shift_pct` = 0.012 %. VOUT's DC, averaged over 4 us windows of its waveform:

- Without DC current, from reset: within 1.9 mV of VOCM (0.5517 V) from 24 us to the second reset. The output amplitude settles at 200.04 mV with |G| = 159.07 kV/A and -90.06 deg.
- With 20 nA into IIN from the second reset (range A): VOUT's DC falls to 78 mV below VOCM during `hold` and is 27 mV below it in the window that starts at the release. It goes on rising through the release without a step, with a time constant near 20 us, and is 3.1 mV below VOCM at the end of the run. |G| = 159.08 kV/A and -90.05 deg.

The sink current across the release was not probed, but the waveform shows no step there, and nothing in the servo changes at that moment.

`startup` (150 us, ramp of 10 us, release 2 us after it) starts the IP at every corner. VOUT stays at the upper rail while the servo's 150 nA lifts IIN from 0 V, comes off it when IIN reaches VREF03, undershoots VOCM and returns at the rate of the sampled loop. The output amplitude is within 1 % of its final value before VOUT's DC has come back.

| Corner | VOUT leaves the upper rail | Lowest DC (4 us windows) | Final amplitude | Final VOUT - VOCM | `ready_us` |
|---|---|---|---|---|---|
| tt | about 26 us | 0.247 V at 44 us | 199.9 mV | -3.8 mV | 70 |
| slow_cold | about 28 us | 0.397 V at 52 us | 182.0 mV | -6.6 mV | 46 |
| fast_hot | about 22 us | 0.127 V at 44 us | 221.9 mV | -0.9 mV | 75 |

At fast_hot VOUT sits near the lower rail from about 36 to 48 us, and the lock-in loop then overshoots to 419 mV of amplitude at 60 us before it settles. At slow_cold VOUT's DC climbs back at a nearly constant 2.3 mV/us from 52 to 110 us. This looks like the integrator output crossing the range below the V-to-I threshold, where the sink does not move, but the servo nodes were not saved in that run. With four units of Ci, `startup` gave 71 us at tt, 47 us at slow_cold and 77 us at fast_hot.

### Open points

- The crossover in normal operation is that of the sampled loop, near f0/30, against about 200 Hz in the plan. With the attenuator the V-to-I gain is about 0.5 uS at IIN, because the sink must span about 200 nA over the integrator's 0.5 V. A 200 Hz crossover with 45 deg in range A then needs an integral gain near 8e-7 A/V/s at IIN, that is 50 pS into 25 pF, or a 20 Gohm input resistor, which cannot be drawn. The sampled loop puts no f0 on the sink. The loop-error, supply-tone, zero-input and noise rows were all met with it running, in the sign-off of the joined blocks.
- After a supply ramp VOUT's DC undershoots VOCM by about 0.3 V at tt and reaches the lower rail at fast_hot, because the sampled loop cuts the sink off while VOUT is at the upper rail, and the sink has to come back from there once IIN reaches VREF03. A clamp on the integrator output at the low end of the sink range would shorten this.
- The servo draws about 11 uA from VDD with no DUT current (2.5 uA into the PMOS units, 3 uA in the amplifier, 4.8 uA in the V-to-I and its mirror, the pair's tail), rising to about 13 uA at -50 nA, besides the 10 uA that the bias block sources into `ib`. This is an estimate from the design currents, not a simulated figure.
- The sampled loop crosses near f0/30, not f0/20, so 16 periods of `hold` are about three of its time constants.
- The sampled loop cannot be shown by an AC run. `servo_loop` replaces the sampler by its average (a resistor of 1/(2 Cs f0) at 1 MHz) and leaves out the sampling delay of about 0.6 f0 period.

## Bias

IBIAS enters an NMOS diode through 35 kohm and is mirrored, through a copy cascoded from the pin, to a VDD-referred PMOS unit. Every PMOS output is cascoded, and the cascode gate sits one gate voltage below 40 kohm from VDD carrying 5 uA, so every unit has a fixed drop across it. The drains of the units then follow VDD, and no gate-drain current of a supply tone reaches the unit gate. All units have the same finger width, since a single 16 um finger against 8 um fingers left VREF03 3.6 % high.

| Output | Level at tt | Current |
|---|---|---|
| `ib_ca`, `ib_sa`, `ib_ii`, `ib_iq`, `ib_ri`, `ib_rq`, `ib_sv` | into the block's diode | 10 uA each |
| VREF03 | 0.300 V | 5 uA in 60 kohm, then 1 Mohm and 3 x 5 pF |
| VPARK, VCM | 0.300 V | 5 uA in 60 kohm, 2 pF |
| VOCM | 0.552 V | 5 uA in 110 kohm, 2 pF |

The block draws about 33 uA besides its outputs and the host's 10 uA (scratch `ca_sat`, tt). VREF03 noise at 1 MHz is 1.78 nV/rtHz at tt, 1.19 nV/rtHz at slow_cold and 2.68 nV/rtHz at fast_hot (scratch `vref_noise`, `.noise` of the bias block alone). It falls with the product of filter capacitance and time constant. With 10 pF it was 4.0 nV/rtHz at fast_hot, so the filter has 15 pF and a time constant of 15 us.

## Sweeps beyond CI

These runs are make targets outside CI. Their results are recorded here, misses too. All come from the schematic.

### Crossings

`make crossings` (`benches/crossings.toml`) ran each block's shortest bench at three crossings: ss at -40 C and 1.08 V with fast passives (`ss_cold_fast_passives`), ff at 85 C and 1.08 V with fast passives (`ff_hot_low`), and the same with slow passives (`ff_hot_low_slow_passives`). It ran on the present design with the derotated remodulators, with `-j 2` (the Makefile's target runs the same list). Every block works there and every row that these benches carry is met.

| Bench | ss_cold_fast_passives | ff_hot_low | ff_hot_low_slow_passives |
|---|---|---|---|
| `charge_amp_loop` (deg) | 51.3 | 51.2 | 50.5 |
| `integrator_loop` (deg) | 70.4 | 76.9 | 83.3 |
| `servo_loop` (deg) | 57.7 | 56.3 | 58.4 |
| `error_a_res` (%) | 0.137 | 0.168 | 0.147 |
| `sense_amp` gain at 1 MHz, -3 dB (MHz) | 9.57, 3.50 | 7.44, 3.48 | 8.11, 2.58 |
| `sense_amp` noise (nV/rtHz), VDD tone (dB) | 10.8, -78.9 | 13.9, -82.4 | 13.9, -79.7 |
| `remodulator_block` peak current (uA), tail margin (mV) | 33.7, 130 | 31.6, 206 | 32.2, 198 |

### Mismatch

`make mismatch` (`zero_input` with 30 fixed-seed samples at tt) gave 0.0066 to 0.208 mV at f0 with zero input, every sample within the specification's 1 mV, with a standard deviation of 0.049 mV. It ran on the present design with the derotated remodulators. The run before the servo's sampler was kept running after `hold` gave 0.008 to 0.284 mV.

### Lock-in loop at 200 kHz and 2 MHz

`make lockin_sweep` runs one range from reset at each f0 (`benches/lockin_sweep.sp`, capacitive DUT at full scale) and the open plant of the table above. The closed-loop runs, with the derotated remodulators, gave:

| f0, range | tt | slow_cold | fast_hot |
|---|---|---|---|
| 200 kHz, A | 0.831 % | 0.450 % | 1.550 % |
| 200 kHz, B | 0.737 % | 0.386 % | 1.300 % |
| 2 MHz, A | 0.276 %, 34 us, 71.1 deg | 0.248 %, 34.5 us, 67.9 deg | 0.313 %, 33.5 us, 75.4 deg |
| 2 MHz, B | 0.251 %, 31 us, 80.8 deg | 0.359 %, 31.5 us, 75.9 deg | 0.214 %, 30 us, 86.0 deg |

Each cell gives the loop error, the settling time from reset and the margin of the acquisition fit. At 200 kHz the script prints the loop error and then stops, because one chopper period (40 us) is longer than the whole acquisition and the fit has fewer than three windows. The open plant gives the margin there instead. Before the derotation the 2 MHz runs did not settle within the run.

At 200 kHz the loop error is 1.55 % at fast_hot in range A, above the 1 % that the specification sets at 1 MHz. The error is in magnitude (VOUT 0.4 to 1.5 % high, within 0.26 deg of the ideal phase) in both ranges, so it is no leak across Cf. We have not traced it yet. It is listed in the pending list.

In `function` at slow_cold VOUT's mean sits 26 mV below VOCM in range B, 64 us after the second reset. It was 27.6 mV before the derotation and the shorter run. We have not traced it either.

## Design failures

- **Low amplifier gain.** The first sinks (one 48 um device of 8 fingers against a 2 um reference) carried 309 uA instead of 240 uA, so the cascode branch ran at 95 uA and the PMOS mirror went into triode. The open-loop gain was near 120. Fix: every mirror uses fingers of the reference's width, and the cascode bias diode was resized. The gain is now near 280.
- **PMOS cascode in triode.** With vcp at 0.11 V the output cascode had 0.14 V across it. Fix: a 1.5/1 um diode puts vcp near 0.37 V.
- **VOUT swing at low supply.** With `vcp` from that diode the mirror had about 0.35 V across it, and the saturated swing ended near vcp + |Vtp|, about 0.8 V at tt and 0.12 V lower at 1.08 V, while `function` reached 0.79 V at tt. Fix: `vcp` and the NMOS cascode gate are set by fixed resistor drops through cascode replicas, and the output branch runs in weak inversion (see Charge amplifier).
- **Supply tone through the mirror's diode side.** The first cut with fixed drops gave 0.43 mV at the output for the 10 mV tone from the PMOS mirror group alone, -47.5 dB input-referred at tt (scratch `supply_paths`). The diode node follows VDD, the NMOS cascode below it passed 3 % of that to `fold2`, and the sink, close to its saturation voltage, turned it into 5 uA/V of offset current. Fix: a second cascode on the diode side, -64.5 dB.
- **Capacitive supply imbalance at VOUT.** What remained was mostly in quadrature: the drain junction and gate overlap of the output cascode (about 70 fF to nodes that follow VDD) put the tone into VOUT, and the diode side lost it through the capacitance of its NMOS cascode. A capacitor from VDD to the node between the diode-side cascodes balances the two. Swept against the input-referred tone of the whole block at tt, slow_cold and fast_hot, about 200 fF was best at every corner (scratch `supply_paths`), and about 250 fF after the cascodes were lengthened.
- **VREF03 through the bias units.** The first VREF03 leg gave -74.7 dB at tt. Its PMOS unit (8/1 um at 10 uA) had 0.12 V across it against a saturation voltage of 0.19 V, so the 0.7 % lag of the cascode gate moved its current, and VREF03 before the filter moved by 12 mV/V. Fix: units of half the current density with 0.2 V across them, -81.9 dB at tt.
- **Unequal fingers in the bias.** A 16 um single-finger PMOS unit against 8 um copies left every 5 uA output 3.6 % high, VREF03 and VCM at 0.315 V. In `charge_amp_loop` at fast_hot, range A, the present DC servo then railed VOUT at 1.32 V and the loop had no crossing. Fix: 8 um fingers throughout, VREF03 at 0.300 V, and `charge_amp_loop` at fast_hot is 67.6 deg. The present servo is that sensitive to the offset between VREF03 and VCM because of its low DC gain.
- **Cascode gain.** With 0.5 um folding and diode-side cascodes the amplifier's own paths together were -66.6 to -68.2 dB. The mirror group was flat from 1 kHz to 1 MHz. DC steps of its supply (scratch `supply_dc`) showed `fold2` moving by 1.5 mV/V with the diode side, and the sinks, whose early voltage is near 1 V at that level, turning it into 0.35 uA/V against almost nothing on `fold1`. Fix: 1 um cascodes and replica at the same density, -70.6 to -71.1 dB. The larger folding-node capacitance took the worst loop margin at tt from 62.5 deg to 55.6 deg.
- **Remodulator gain.** The first degenerated pair (16/0.5 um, 1.5 kohm) gave 22.9 uA at f0 for 70 mV at tt (scratch `remod_f0`). Fix: 32/0.5 um and 0.6 kohm, 33.1 uA.
- **Loop bench operating point at slow_cold.** With the 15 pF VREF03 filter, `charge_amp_loop` at slow_cold lost its range-A crossing. The operating point of that bench does not converge with the present DC servo, and the transient operating point that ngspice falls back to ends with VREF03 still at 0.1 V, where the amplifier is railed. With an ideal servo integrator in its place the operating point converges and the margin is 53.8 deg (scratch `loop_ideal_servo`). This is open until the servo converges on its own.
- **Loop error from switch charge at the demodulator.** With the real integrator the range-A loop error stayed at 0.6 % (2 pF integrating capacitors) to 1.2 % (1 pF). A current budget at IIN showed that the source capacitance carried 0.5 to 0.8 % of the DUT current, which means a residual of 120 to 180 uV at f0 on the summing node. Wider demodulator switches made it worse (1.2 to 1.5 %). Cause: in the break-before-make gap a branch node floats, the opening switch leaves its channel charge there, and that charge is dumped into the other integrator input at every LO edge. This DC current is nulled by the loop with a residual at f0. Fix: 200 fF on each branch node. The error dropped to 0.1 % with 1 pF integrating capacitors (scratch `exp_vi`, ideal clock sources, range A, resistive DUT).
- **Harmonic folding.** With ideal clocks and ideal integrators the 7th and 9th harmonics of the remodulated current left about 0.1 % of error. Fix: a 3 MHz pole ahead of the mixers, first an RC in each demodulator and now the output pole of the sense amplifier.
- **Supply tone through the demodulator resistors.** The resistors tapped IIN into the integrators' virtual grounds. Within its band the lock-in loop held IIN at their far side, the integrators' input common mode, which followed VDD by 24 % at 1 MHz, and IIN also carried the resistors' noise (`supply_tone` -16.8 dB, `noise` 2.36 pA/rtHz, tt). Fix: the sense amplifier between IIN and VREF03 ahead of fully differential demodulators (`supply_tone` 31.96 dB, `noise` 1.34 pA/rtHz, tt).
- **Sense amplifier supply tone through its bias.** The first sense amplifier fed its PMOS unit from an uncascoded NMOS copy. Its output conductance let the tail current carry the supply tone, and the tail node coupled it through the reference device into VREF03's 10 pF, where it became differential. The tone referred to the input was -74.4 dB at tt, and -88.9 dB with an ideal copy (scratch `sa`). Fix: the copy is cascoded from `ib`.
- **Sense amplifier cascodes in triode at fast_hot.** With 40/0.13 um cascodes the pair drains sat at 0.35 V and the cascodes had 70 mV across them, so the output swing reached the pair again and the input capacitance rose to 111 fF (`sense_amp`, fast_hot). Fix: 20/0.3 um cascodes, whose larger gate voltage lifts the pair drains to 0.44 V at fast_hot.
- **Lock-in crossover above the window.** We first scaled the demodulator resistors from the first design's crossover, which was an estimate near 40 kHz. The first whole-loop run with the sense amplifier (420 kohm, `error_a_res`, tt) settled at a decay rate near 62 kHz, so its crossover was near 68 kHz. Fix: the resistors were resized in steps between 420 and 563 kohm with the crossover measured after each, and set at 523 kohm to centre the corners in the 40 to 60 kHz window.
- **Servo out of range.** The first servo (1:100, 50 kohm, a 4/1 um V to I device) could not reach +-50 nA at tt. The pair's tail sat near 0.43 V, so its output could not go below 0.45 V, and the V to I device conducted 1.3 uA there. Fix: a minimum-length V to I device with its higher threshold, 33 kohm, an 80:1 attenuator and an 80 nA source, which cover the +-50 nA cases of `servo_loop` at tt. The servo DC gain stays low: VOUT sits 0.11 V above VOCM with no DUT current and moves by about 0.27 V over +-50 nA (scratch `sv_op3` operating points before the source was raised to 80 nA).
- **Supply tone through the bias.** The first `supply_tone` run at tt gave -15.9 dB against a limit of 36 dB. An AC run with static switches, IIN held by an ideal source and 1 V on VDD at 1 MHz (scratch `coupling`) showed that the PMOS unit gate of the bias block followed VDD to only 95 %, because the uncascoded NMOS copy that feeds it has an output resistance near 150 kohm. VCM, VPARK and VOCM then moved by 11 to 19 % of the tone. Fix: the copy is cascoded from the IBIAS pin (and likewise the copy into the servo's PMOS units), and the unit gate now follows VDD to 99.6 %, with VCM, VPARK and VOCM at 1.4 to 3.8 %. The same run still shows the integrator input common mode moving by 26 % of the tone, which drives about 2 uA/V into IIN through each demodulator. This path is open (see `signoff/pending`).
- **Hold clamp.** To clear start-up charge we tried a proportional clamp from the divided VOUT error into IIN while `hold` is high (about 2 uS, +-1 uA). With NMOS inputs its output device was in triode at the 0.3 V of IIN and pulled VOUT to 0.3 V (`error_a_cap`, tt, 4.6 % loop error). With PMOS inputs it worked, but at the operating point it shared the DC current of IIN with the PI path, whose DC gain is about as low. At the release of `hold` its share (about 12 nA) stepped away and VOUT ran from 0.55 V to 0.95 V within 40 us (`error_a_cap`, tt, first CI run). The clamp was removed. A clamp needs a servo integrator with far more DC gain, or a clamp that carries no DC.
- **Start-up.** From a supply ramp the first servo's integrator ran to a rail during the ramp, and the 5 nA to 50 nA tails slew its 25 pF far too slowly to return within `hold`, so VOUT stayed railed for about 30 us (`startup`, tt). The present servo has no loaded transconductor and its integrator keeps its state through the ramp (see the servo entries below).
- **Servo with the DC gain of a loaded transconductor.** The first servo's pair drove 10 Mohm and 25 pF through a 10:1 divider, so VOUT's DC moved with the sink current: 0.485 V at slow_cold, 0.597 V at tt and 0.806 V at fast_hot with no DUT current, and the +-50 nA cases had no crossing at slow_cold and fast_hot. Its V-to-I also needed 1.1 V on its gate for full range. Fix: the integrator with capacitive feedback described above.
- **Operating point latched by an NMOS proportional pair.** With an NMOS pair whose output sat on the attenuator diode (about 0.25 V), VOUT high drove the pair's source above that node, so the VOCM-side device fed current backwards through the other one into the diode. The operating point of `servo_loop` settled with VOUT at 1.2 V and IIN at 16 mV (scratch `op_tt`, tt). Fix: a PMOS pair, whose tail current is the only current it can deliver.
- **Floating sampler nodes.** With every sampler switch open at the operating point, the sampler capacitors floated and the servo alone (VOUT and IIN held by sources) did not converge, while the same servo without the sampler did (scratch `iso`, tt). Fix: the generator sends `dump` inverted, so the capacitors sit on the integrator input at the operating point.
- **Leakage of the range-B sampler units.** Parked at VSS, each range-B unit put 0.55 V across an off switch, which leaks nanoamperes at fast_hot into a node behind 25.6 Mohm. VOUT sat 84 mV above VOCM in range A and 15 mV in range B (`servo_loop`, fast_hot). Fix: the units are parked at VOCM, so no off switch at the integrator input has more than a few millivolts across it. VOUT is now 1.4 to 2.2 mV below VOCM at fast_hot in normal operation.
- **Margin at fast_hot.** With a 50 nA pair tail and a 19 kHz low-pass, range A in normal operation had 26 deg at fast_hot, because the hot rhigh raises the integral gain and the pair's gain falls with temperature. Fix: 100 nA and 40 kHz.
- **Operating point lost at slow_cold.** The integrator has no DC path of its own, and IIN has none but the servo, so the DC loop gain is near 1e8. Gmin and source stepping failed in two to four of the twelve cases of `servo_loop` at slow_cold, which then took ngspice's transient operating point with VOUT at 0.47 to 1.08 V and margins of 1 to 30 deg. With 1 Gohm across the integrator every case converged, and with 10 Gohm the +50 nA case in range B still did not, because the 100 nA source left the V-to-I almost off there. Fix: a 150 nA source, which moves that case to mid-range, and in the bench each case is solved first with 1 Gohm across the integrator and then again with 1e18 ohm from that solution.
- **Step at the release from shorting Rz.** A first cut shorted Rz in normal operation. After a supply ramp the hold loop was still far from balance at the release, and the short stepped the integrator output from 0.02 V to 0.46 V, which turned the sink back on (scratch `st`, startup deck with the servo nodes saved, tt). Fix: Rz stays in circuit, and the normal loop keeps its proportional term.
- **Hold loop too slow for a DUT current step.** With 0.12 pF samplers and Rz = 2.5 Mohm the hold loop crossed near f0/20, but its zero sat near 2 kHz, so the integral part needed about 80 us to take over a step of DUT current. In `dc_leak` at tt the first run, without DC current, kept VOUT's DC within 2.5 mV of VOCM through the release. In the second run 20 nA arrived with the second reset, VOUT's DC fell by 80 mV during `hold`, fell again to 0.336 V after the release, when the proportional term of the hold loop left, and was still at 0.352 V at the end of the run. Fix: 0.5 pF samplers (4 pF in range B) and Rz = 625 kohm, the same proportional gain with four times the integral gain, which puts the zero near 8 kHz at 1 MHz.
- **Summing node after a supply ramp.** IIN starts from 0 V after the ramp and only the servo's fixed source can lift it, with the sink off. In this design IIN also carries the integrator inputs through the demodulator resistors, and it rose at about 4.7 mV/us, so VOUT stays at the rail for about 40 us after the ramp (scratch `st`, tt). The bench `startup` runs 150 us for that reason.
- **Latch at the lower rail after a supply ramp.** With the sampler stopped at the release of `hold`, VOUT left the upper rail about 30 us into `startup` at tt, when IIN caught up with VREF03, and then ran to the lower rail within 20 us and stayed there (scratch `st0`, the first 90 us of `startup` with the servo nodes saved, tt). While VOUT was high the hold loop had cut the sink to a few tens of nanoamperes, and after the release only the continuous paths were left, which move the sink by about 0.1 nA/us. The 150 nA source therefore kept lifting IIN, which passed VREF03 by 0.1 V within 40 us, the sense amplifier saturated and the I integrator ran to its rails (0 and 0.67 V), which pulled the folding nodes apart (0.03 and 0.39 V) while VOUT sat near 0.03 V. The servo integrator itself never reached a rail. Fix: the sampled loop keeps running after `hold`, so the sink comes back at the rate of the sampled loop once VOUT crosses VOCM (`startup`, 71 us at tt with four units of Ci).
- **Sink current lost at the release of `hold`.** With the dumps stopped six edges before the release, the proportional term of the sampled loop left with the last packet. In `dc_leak` at tt, 20 nA from the second reset put VOUT's DC 50 mV low at the release, so about 16 nA of sink left with it, and VOUT's DC fell to 0.35 V. Fix: the sampler runs on after the release, so nothing in the servo changes there. The same run then showed VOUT's DC recovering from -79 mV with a time constant of about 24 us, the slow closed-loop pole near the 8 kHz zero, and the second part missed the settle check by a little (0.0227 % left against 0.02 %, `dc_leak`, tt, Ci of 33 pF). Fix: Ci of three units (24.6 pF), which puts the zero near 10 kHz.
- **Simulation rate.** The first whole-loop transient ran at about 10 CPU-s per simulated us, against a plan of about 1. See the section below.

- **Lock-in crossover at 138 kHz after the blocks were joined.** The sensing path was sized against the first remodulator (180 uS) and crossed near 52 kHz. With the degenerated remodulator, whose transconductance is 0.22 of gm1 so that it delivers 30 uA within +-70 mV, the first whole run of the joined blocks crossed at 120 to 139 kHz with 21 to 26 deg of rotation (`function` at tt, `lockin_loop` diagnostics). Fix: the demodulator resistors rose by 1.5 and the integrating capacitors by 1.84, from 8 pF to 14.7 pF. The crossover is now 47.6 to 52.8 kHz at the three corners.

## Simulation rate

The first whole-loop bench (`error_a_res`, 66 us, tt, first drivers with delay-cell chains) took more than 30 CPU-minutes and was stopped. With the RC drivers it took 11 minutes for 66 us, about 10 CPU-s per simulated us at a 2 ns step limit and reltol 1e-3. Scratch runs of the first 34 us of the same deck gave:

| Step limit, reltol | CPU (s) | CPU-s per us | Time points | Loop error at 24 to 32 us |
|---|---|---|---|---|
| 2 ns, 1e-3 | 351 | 10.3 | 35969 | 1.936 % |
| 5 ns, 1e-3 | 295 | 8.7 | 27156 | 1.958 % |
| 10 ns, 1e-3 | 269 | 7.9 | 24488 | 2.026 % |
| 5 ns, 3e-3 | 188 | 5.5 | 20553 | 1.938 % |

The benches now use a 5 ns limit with reltol 3e-3. Every LO edge starts two bursts of switching in the drivers (the edge and the end of the break-before-make gap), and the eight LO edges of each f0 period set most of the time points. The bench lengths were cut to fit: 50 us for each loop-error run from reset, both ranges of `function` in one 100 us run with a second reset at 50 us, a 40 us window for the supply tone and 50 us for each zero-input sample.

## Sign-off of the joined blocks

The whole `.ci/run` on a clean clone of the joined design, with an empty HOME, took 39 minutes on 8 cores and 16302 s (272 CPU-minutes) of user time, of which 2336 s of wall time was the spec check. It ended SIGNOFF OPEN with 19 of 23 rows met at every corner and the planted fault caught. The four rows left are the model's and the generator flow's, which have no bench yet. The README gives every figure.

- The CPU time is above the 150 CPU-minutes that CI must stay under if a machine has only two cores, where the run would take over two hours. The run lengths were not trimmed after the lock-in loop was rebuilt. Acquisition now ends 40 us after reset (22 us after `hold`), and `startup` runs 150 us.
- `dc_leak` did not settle at slow_cold (0.13 % left by the settle check), so its stretch row has no figure there.
- In the `function` waveform at tt VOUT swings from 0.352 to 0.750 V in the last chopper period of range A and from 0.352 to 0.759 V in range B, about VOCM at 0.552 V, with its DC 0.9 mV below VOCM in range A and 4.3 mV above it in range B. The largest time step is 5 ns.
- Against the first sign-off, `supply_tone` went from -16.8 dB to 39.6 dB at the worst corner, `input_noise` from 2.36 to 1.37 pA/rtHz, and VOUT's DC moved from 47 mV above VOCM to within a few millivolts.

## First whole sign-off

The first whole `signoff run` of CI on this design (schematic, all three corners) took 2541 s for the spec check, 44 minutes in all on 8 cores, against an aim of 30 minutes.

- At tt the whole loop meets the loop error in both ranges (`function` 0.270 % in range A and 0.039 % in range B, the four `error_*` benches 0.035 to 0.251 %), settles in 40 us and draws 0.919 mW.
- At fast_hot `function` gives 0.659 %. At slow_cold no loop-error bench settles to 0.02 % between its last two chopper periods within the run, and at fast_hot the range-A error benches miss that by a little (0.022 % and 0.025 %). The lock-in loop settles in about 25 us at tt, but a slower tail follows the DC servo, which moves for tens of microseconds after the release of `hold` because its equilibrium differs between the two modes.
- `supply_tone` misses by 53 dB at every corner. The integrator input common mode follows VDD (see Design failures).
- `zero_input` gave 1.78 to 8.70 mV over the 8 mismatch samples with 50 us runs. Its window of the last four chopper periods (18 to 50 us) held the transient of the lock-in loop after the release of `hold`, which reached 29 mV in one sample, while the last chopper period was below 0.5 mV in the two samples read. The bench now runs 74 us, and `signoff sim signoff/atalockin.toml zero_input --corner tt --samples 8` gives 0.11 to 0.47 mV.
- `startup` has not settled 64 us after the supply ramp at any corner.
- The `function` waveform at tt: in the last chopper period of range A VOUT swings from 0.40 to 0.79 V about a DC level of 0.597 V, 47 mV above VOCM, because of the servo's low DC gain. In range B it swings from 0.35 to 0.76 V, and its DC level still climbs from 0.544 to 0.554 V over the last two chopper periods, which the detrended phasor keeps out of the error. The supply draws 0.765 mA at tt. The largest time step is 5 ns.
- `servo_loop` has cases without a unity crossing at slow_cold and fast_hot, where the +-50 nA DUT current saturates the 80:1 path.
