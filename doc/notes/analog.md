# Analog core

These notes cover the charge amplifier, the feedback bank, the sense amplifier, the demodulators, the remodulators, the DC servo and the bias block. The integrator, the clock path and the drawn core have notes of their own. Figures are from the schematic unless a line says otherwise, and each names the run that made it. Runs named `scratch` were made with `ngspice -b` in a scratch folder with the kit's libraries, not through `signoff`, and are not repeated in CI.

## Charge amplifier

The amplifier is a PMOS-input folded cascode with a single-ended output. The input pair (`input_pair`, 2 x 96/0.3 um, wells on the tail) takes 150 uA a side from a 300 uA cascoded tail. The folding sinks carry 250 uA each: the pair's 150 uA, 2 x 30 uA from the remodulator pairs and 40 uA for the cascode branch. The output branch sits on `fold1`, the side of the IIN-gated device, so the amplifier inverts from IIN to VOUT. It draws about 410 uA at tt.

Every bias is set by a fixed drop instead of a diode from a rail:

- The 10 uA on `ib` runs through 20 kohm to `vcn`, through 11.5 kohm to the sink gate, and down through a replica of the folding cascode into a sink unit, so every sink copies exactly and the folding nodes sit near 0.17 V.
- `vcp` sits one cascode gate voltage below 15 kohm from VDD carrying 10 uA. Every PMOS unit then has about 0.15 V across it at any supply, and the top of VOUT's swing is VDD less 0.15 V less one saturation voltage.
- The mirror's diode side has a second NMOS cascode, biased from `ib` 0.2 V above `vcn`, so that the diode's VDD swing does not reach `fold2`.
- About 250 fF of MIM from VDD to the node between the two diode-side cascodes balances the drain and overlap capacitance of the output cascode, which couples the supply into VOUT.

Devices are in weak or moderate inversion so that the saturation voltages fit in 1.08 V. The bias notes give vds - vdsat at both ends of the swing for every corner and crossing (`swing_window`).

- Charge-amplifier loop, worst over both ranges and 0 and 10 pF source: 52.9 to 53.9 deg with the drawn core (CI, see the layout notes). The worst case is range B without source capacitance, crossing near 68 MHz.
- gm1 at 0.55 V out: 2.15 mS at tt, 2.43 mS at slow_cold, 2.02 mS at fast_hot (scratch `ca_sat`).

### Supply paths

Each path was given its own supply with a tone at 1.025 MHz, all others clean (scratch `supply_paths`, range A, 10 pF source, switches static), and referred to the input through the gain from VREF03 to VOUT. The PMOS cascode bias and output mirror give -69.6 to -70.1 dB over the three corners, VREF03 -79.8 to -83.1 dB, the remodulators -82.3 to -87.0 dB, the tail -86.1 to -89.0 dB and the folding sinks -93.3 to -97.5 dB. The amplifier's own paths together stay at -70.6 to -71.1 dB, below the -70 dB of the supply budget, because the mirror group partly cancels against the tail and the remodulators.

## Feedback bank

C1 is two 0.5 pF units across IIN and VOUT. C7 is fourteen units from VOUT to node X. IIN and X sit on the top plates and VOUT on the bottom plates. In range B two series NMOS switches of 120/0.13 um join X to IIN. In range A their midpoint is shunted to VPARK, and X rests at VPARK (0.3 V) through a keeper of two 0.15/10 um devices in series, above 1 Mohm, so C7 follows VOUT at f0 and does not load it. X sits at 0.3 V in both ranges, so C7 keeps its charge when the range changes.

## Sense amplifier

The sense amplifier measures IIN against VREF03 and drives both demodulators differentially, so no resistor of the lock-in loop touches IIN and the integrators' common mode cannot reach it.

- A PMOS pair (2 x 60/0.2 um, wells on the tail) takes 48 uA a side from a 100 uA tail. The IIN device drives `outn`, so `outp - outn` is in phase with v(iin) - v(vref03).
- PMOS cascodes with their gates on VSS hold the pair drains near 0.5 V, which keeps the input capacitance near 90 fF.
- Each output carries 18 uA in a 16 kohm rppd to VSS and 30 uA in an NMOS sink. The rppd is the material of the resistor that sets VREF03, so the output common mode follows VREF03 over the resistor corners.
- Two anti-parallel 1.14 pF MIM capacitors across the outputs set the pole near 3 MHz, the harmonic filter ahead of the mixers.

`sense_amp` loads the amplifier with both demodulators (switches static) into 0.3 V sources, with VREF03 modelled by the bias block's 500 kohm and 10 pF.

| Figure (`sense_amp`) | tt | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| Gain at 1 MHz | 8.82 | 10.73 | 7.18 | about 10 |
| Phase at 1 MHz (deg) | -18.1 | -20.9 | -14.9 | |
| -3 dB frequency (MHz) | 3.04 | 2.60 | 3.73 | near 3 |
| Input capacitance at 1 MHz (fF) | 85.5 | 85.4 | 91.5 | under 100 |
| Input noise at 1 MHz (nV/rtHz) | 12.5 | 10.7 | 13.9 | at most 5 |
| VDD tone referred to the input (dB) | -85.0 | -78.4 | -86.3 | below -74 |
| Supply current (uA) | 116.5 | 111.4 | 120.0 | 120 |

The input noise misses its target by 2.5. At 1 MHz it is mostly flicker noise of the pair over a thermal floor near 6.5 nV/rtHz. Over pairs from 24/0.4 to 160/0.13 um at tt (scratch `sa`) the noise at 0.1 pF never went below 12 nV/rtHz, because flicker noise falls only with gate area, which adds input capacitance about as fast.

## Demodulator

Each demodulator has three rppd resistor pairs from the sense amplifier outputs, 785, 555 and 785 kohm (1 : sqrt 2 : 1), at -45, 0 and +45 degrees (I) or 45, 90 and 135 degrees (Q). Each pair is commutated by a quad of minimum NMOS switches onto the integrator inputs. A common mode on the inputs reaches both outputs alike and cancels.

- rppd moves by +-9 % over the corners against -35 to +45 % for rhigh, and the sense amplifier's loads are rppd too, so A/R hardly moves.
- Each resistor is two segments (771.8 um or 545.7 um) within the PCell's 1 mm.
- Each branch node keeps 200 fF. In the break-before-make gap a branch node floats, and the charge of the opening switches reaches the opposite integrator inputs as common mode. Without the capacitors `error_a_res` gave 0.350 % against 0.260 % (scratch `nocap`, tt, first amplifier).

## Lock-in loop

The crossover is A 2.29 gm_r / (gm1 R C_int), with A the sense gain at f0, R the weight-1 resistor and 2.29 = (4 sqrt2 / pi)(4 / pi) the conversion of the three-branch mixer and the square-wave remodulator. C_int is 14.7 pF, so the sense gain is taken out by C_int rather than by R, and the resistor noise referred to IIN falls with the gain. The sense gain, the rppd and the MIM move together over the corners, so A/(R C_int) moves by only -1 to +2 %.

`lockin_loop` reads the crossover and the rotation from the acquisition after `hold` in both ranges of `function` (see the measurement notes). A negative rotation means that the loop leads. Schematic figures from the CI run of commit 1d2a3a3:

| Corner | Crossover A / B (kHz) | Rotation A / B (deg) | Margin (deg) | Settling from reset (us) |
|---|---|---|---|---|
| tt | 49.7 / 49.1 | -12.2 / -14.0 | 76.0 | 38 |
| slow_cold | 47.1 / 45.3 | -9.6 / -11.0 | 79.1 | 37 |
| fast_hot | 48.9 / 48.8 | -15.3 / -15.4 | 74.6 | 39 |

### Derotation

The plant from remodulator to demodulator lags by about 5 deg at 200 kHz, 31 deg at 1 MHz and 58 deg at 2 MHz (`lockin_plant` at tt, remodulators on their demodulators' own phases), from the sense amplifier's pole, the amplifier's phase and the LO retiming. The remodulators therefore run 45 deg ahead of their demodulators, I on the complement of `lo135` and Q on `lo45`. This is the fixed cross-coupling cos 45 I + sin 45 Q, made by LO timing alone. `make lockin_sweep` (open plant, positive where the plant lags) gave:

| f0 | tt A / B (deg) | slow_cold A / B (deg) | fast_hot A / B (deg) |
|---|---|---|---|
| 200 kHz | -38.8 / -39.6 | -38.3 / -38.9 | -39.4 / -40.4 |
| 1 MHz | -12.7 / -16.7 | | |
| 2 MHz | 15.5 / 7.7 | 18.7 / 12.0 | 11.0 / 2.2 |

The worst margin is 49.6 deg (200 kHz, fast_hot, range B). With the advance the range-B loop error of `function` rose from 0.140 % to 0.245 % at tt. Each remodulator now switches on the edges of one branch of the other channel's demodulator, which may let its switching charge reach the other channel. We have not confirmed this. The advance the other way (I on `lo45`) turned the loop by about 100 deg at 2 MHz.

### In-band noise

In the lock-in band IIN carries the noise of the sensing path. Referred to IIN, the demodulator resistors give sqrt(4kTR)/A, and the current is that voltage times 2 pi f0 times the 19 pF on IIN in range B. At tt with A = 8.8 the estimate is 1.49 pA/rtHz from the 785 kohm resistors, 1.50 from the sense amplifier (12.5 nV/rtHz) and 0.36 from VREF03 at its 3 nV/rtHz budget, 2.15 pA/rtHz in all, above the 2 pA/rtHz that the plan holds the in-band estimate to. 523 kohm with 22 pF integrating capacitors would give 1.97 pA/rtHz at the cost of 30 pF more MIM per integrator. The static `.noise` row cannot see these terms.

`input_noise` (`noise`, range B, 10 pF, switches static) gives 1.37 pA/rtHz at tt. Grouped by device (tt, scratch script on the same deck), the input pair gives 44 % of the power, the folding sinks 24 %, the cascodes and mirror 11 %, the remodulators 10 %, the servo 6 % and the rest 5 %. The demodulators give nothing there, because the static switches leave the resistors facing virtual grounds.

### Supply tone

`supply_tone` gave 42.8 dB at tt, 40.7 dB at slow_cold and 44.3 dB at fast_hot on the schematic (CI of 1d2a3a3). The amplifier's own paths (-70.6 to -71.1 dB), VREF03 as the input pair sees it (-74.7 to -77.2 dB) and the sense amplifier's own tone (about 7 uV at the output) make up the rest.

## Remodulator

A switch quad commutates the integrator outputs into a PMOS pair (32/0.5 um, wells on their sources) whose drains join the two folding nodes. Each device has its own 30 uA tail and 0.6 kohm between the sources degenerates the pair, with no DC in it, so the tails keep their headroom at 1.08 V. The block draws about 77 uA at tt.

| Corner | f0 current, 70 mV (`remodulator_block`) | Conversion at 10 mV (scratch `remod_f0`) | Tail vds - vdsat |
|---|---|---|---|
| tt | 33.1 uA | 491 uA/V | 274 mV |
| slow_cold | 34.7 uA | 521 uA/V | 121 mV |
| fast_hot | 32.2 uA | 475 uA/V | 443 mV |
| ff, 85 C, 1.08 V | 31.6 uA | 466 uA/V | 206 mV |

Range B at 2 MHz needs 30 uA at f0. The ratio of the conversion to gm1 is 0.215 to 0.235 over the corners, because both pairs run in weak to moderate inversion from the same reference.

## DC servo

The servo holds VOUT's DC at VOCM by sinking the DUT's DC current from IIN. An integrator compares VOUT with VOCM, a V-to-I turns its output into a few microamperes, and a 16:1 subthreshold attenuator sinks a sixteenth of it from IIN against a fixed 150 nA source whose gate is referred to VDD. The sink covers about 50 to 250 nA, which takes +-50 nA of DUT current at every corner.

- The integrator is a two-stage amplifier (1 uA and 2 uA) with 32.8 pF in series with Rz = 625 kohm as feedback and 0.8 pF across both. Its input vg sits at VOCM.
- The sampler feeds both terms. Its charge enters vg once per period (integral, and proportional through Rz), and the held average of its two samples drives a weak-inversion PMOS pair whose current adds to the V-to-I (proportional). The pair's tail is 100 nA in range A and 800 nA in range B, so its gain follows Cf.
- The only continuous path is the integral path that sets the state after power-up and reset: VOUT through a 10 kHz low-pass and 25.6 Mohm of rhigh, with a second pole of about 20 kHz inside the resistor. Two back-to-back MOS diodes across the resistor conduct only above about 0.3 V of filtered error, after a supply ramp.
- The V-to-I is a 0.5/2 um NMOS over 120 kohm of rppd.

### Sampler

C1 tracks VOUT from 135 to 180 degrees and C2 from 315 to 360 degrees (0.5 pF each, 4 pF in range B). From 0 to 45 degrees the share window joins the range-A units to node h (50 fF, about 0.1 pF with the pair's gate and the wells), which then holds the average of the two samples for a whole period, and from 45 to 90 degrees the dump window moves every sample into vg. The two samples are half a period apart, so their sum holds no f0 and no odd harmonic, and Ch carries none either. The charge path's gain scales with f0 and the pair's does not, so the pair keeps the margin at the low end of the band. Dumps start in the third LO period of `hold` and nothing changes at the release.

- The track switches are bootstrapped NMOS switches. A transmission gate at VOCM has almost no overdrive at slow_cold (116 kohm for the old track gate), and its lag behind the f0 ramp then depends on the side of VOCM it sits on, so the two samples stop cancelling.
- A sample is taken when its capacitor's bottom plate lets go of vss. The track switch opens about 1.5 ns later and the bottom switch closes again about 3 ns later, before share starts (the drivers delay share by about 6 ns and dump by about 1.5 ns).
- The range-B units have their own switches, enabled by RANGE, and are parked at VOCM in range A.
- Share and dump end with every node at vg or h, so they are transmission gates whose PMOS well sits on that node.

## Bias

The block currents and the four levels are described in the bias notes, with the output swing window at every corner and crossing.

## Sweeps beyond CI

These runs are make targets outside CI, on the schematic. Misses are recorded too.

### Crossings

`make crossings` runs `swing_window` and each block's shortest bench at the seven crossings of `benches/crossings.toml`. The three crossings of ss, -40 C, 1.08 V with fast passives and of ff, 85 C, 1.08 V with either passive corner gave 50.5 to 51.3 deg for `charge_amp_loop`, 70.4 to 83.3 deg for `integrator_loop`, 0.137 to 0.168 % for `error_a_res` and at least 31.6 uA from `remodulator_block`, before the bias levels changed. The bias notes hold the levels, the swing window and the small benches at all seven.

### Mismatch

`make mismatch` (`zero_input`, 30 fixed-seed samples at tt) gave 0.0066 to 0.208 mV at f0, every sample within the specification's 1 mV, with a standard deviation of 0.049 mV.

### Lock-in loop at 200 kHz and 2 MHz

`make lockin_sweep` runs one range from reset at each f0 (capacitive DUT, full scale). Each cell gives the loop error, and at 2 MHz the settling time from reset and the acquisition margin.

| f0, range | tt | slow_cold | fast_hot |
|---|---|---|---|
| 200 kHz, A | 0.831 % | 0.450 % | 1.550 % |
| 200 kHz, B | 0.737 % | 0.386 % | 1.300 % |
| 2 MHz, A | 0.276 %, 34 us, 71.1 deg | 0.248 %, 34.5 us, 67.9 deg | 0.313 %, 33.5 us, 75.4 deg |
| 2 MHz, B | 0.251 %, 31 us, 80.8 deg | 0.359 %, 31.5 us, 75.9 deg | 0.214 %, 30 us, 86.0 deg |

At 200 kHz one chopper period (40 us) is longer than the acquisition, so the open plant gives the margin there. The 200 kHz error at fast_hot (1.55 % in range A) is in magnitude, VOUT 0.4 to 1.5 % high within 0.26 deg of the ideal phase, so it is no leak across Cf. It has not been traced and is listed in the pending list, as is VOUT's mean 26 mV below VOCM in range B of `function` at slow_cold.

## Design failures

Figures come from scratch runs of the schematic made before each fix unless a run is named.

- **Low amplifier gain.** A 48 um sink of 8 fingers against a 2 um reference carried 309 uA instead of 240 uA, and the mirror went into triode. Fix: every mirror uses the reference's finger width. Gain near 280.
- **VOUT swing at low supply.** With `vcp` from a diode the swing ended near vcp + |Vtp|, 0.12 V lower at 1.08 V. Fix: fixed resistor drops through cascode replicas.
- **Supply tone through the mirror's diode side.** The diode node followed VDD and the cascode below it passed 3 % of that to `fold2` (-47.5 dB). Fix: a second diode-side cascode (-64.5 dB), then 1 um cascodes (-70.6 to -71.1 dB) and the balancing MIM from VDD.
- **VREF03 through the bias units.** A unit with 0.12 V across it against 0.19 V of vdsat moved VREF03 by 12 mV/V. Fix: half the current density, -81.9 dB.
- **Switch charge at the demodulator.** The range-A error stayed at 0.6 to 1.2 %, because the charge of the opening switches was dumped into the other integrator input at every LO edge. Fix: 200 fF on each branch node, 0.1 % (scratch `exp_vi`, ideal clocks).
- **Harmonic folding.** The 7th and 9th harmonics of the remodulated current left about 0.1 %. Fix: a 3 MHz pole ahead of the mixers, now the sense amplifier's output pole.
- **Supply tone through the demodulator resistors.** The resistors tapped IIN into the integrators' virtual grounds, whose common mode followed VDD by 24 % (`supply_tone` -16.8 dB, `noise` 2.36 pA/rtHz, tt). Fix: the sense amplifier between IIN and VREF03 ahead of fully differential demodulators.
- **Lock-in crossover.** With the degenerated remodulator the joined loop crossed at 120 to 139 kHz (`function`, tt). Fix: the demodulator resistors rose by 1.5 and C_int to 14.7 pF, 47.6 to 52.8 kHz.
- **Servo with the DC gain of a loaded transconductor.** VOUT's DC sat at 0.485 to 0.806 V over the corners with no DUT current. Fix: the integrator with capacitive feedback.
- **Operating point lost at slow_cold.** The servo loop's DC gain is near 1e8, and gmin and source stepping failed in up to four of twelve `servo_loop` cases. Fix: a 150 nA source, and the bench solves each case first with 1 Gohm across the integrator.
- **Latch at the lower rail after a supply ramp.** With the sampler stopped at the release, only the slow continuous paths were left, IIN passed VREF03 by 0.1 V and the I integrator railed. Fix: the sampled loop keeps running after `hold`.
- **Continuous proportional path beside Cf.** The pair took VOUT through a 40 kHz low-pass, which passed 1.10 % (A) and 0.85 % (B) of j 2 pi f0 Cf into IIN at 200 kHz at tt (`servo_feedthrough`). Fix: the pair takes the held average of the samples.
- **Track gates at VOCM.** The first fix, transmission gates three times wider with their PMOS wells on VOUT, cut the lag error at the zero crossings from -11.4 to -0.8 mV (`sampler`, slow_cold), but their channel charge, which depends on VOUT, gave +12.5 mV at the peaks, and at tt and fast_hot the wells on VOUT forward-biased the held samples (-7 to -8 mV). Fix: bootstrapped NMOS track switches and bottom-plate sampling, at most 2.9 mV at every corner.
- **Share with C2's bottom plate floating.** The bottom switch closed 4.5 ns after the track window, later than share started, so C2 shared with its bottom plate at -0.25 V. The held average sat 34 to 53 mV high and the sampler read -5.7 to -8.6 mV (`sampler`). Fix: the bottom switch closes after 3 ns and share starts after 6 ns.
