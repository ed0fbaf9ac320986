# Analog core

These notes cover the charge amplifier, the feedback bank, the sense amplifier, the demodulators, the remodulators, the DC servo, the bias block and the top level. The integrator and the clock path have notes of their own. Figures are from the schematic unless a line says otherwise, and each names the run that made it. Runs named `scratch` were made with `ngspice -b` in a scratch folder with the kit's tt libraries, not through `signoff`, and are not repeated in CI.

## Charge amplifier

The amplifier is a PMOS-input folded cascode with a single-ended output. The input pair (`input_pair`, 2 x 96/0.3 um, wells on the tail) takes 150 uA a side from a 300 uA tail. The folding sinks carry 240 uA each: the pair's 150 uA, 2 x 25 uA from the remodulator tails, and 40 uA for the cascode branch. The output branch sits on `fold1`, the side of the IIN-gated device, so the amplifier inverts from IIN to VOUT. The NMOS cascodes are wide (24/0.3 um) so that the folding nodes have a low impedance at f0. The remodulators inject their whole f0 current there, and the gate-drain capacitance of the input pair couples the folding-node swing back into IIN.

- Open-loop DC gain near 280 (scratch `ca_op`, IIN swept, ideal references).
- Charge-amplifier loop: 67.6 deg worst phase margin over both ranges and 0 and 10 pF source capacitance, crossings from 7.4 MHz (range A, 10 pF) to 78 MHz (range B, 0 pF) (`charge_amp_loop`, tt).
- Without the lock-in loop, the amplifier alone left 6.8 % loop error in range A at 1 MHz (scratch `ca_tran`, remodulator inputs tied to vcm).

## Feedback bank

C1 is two 0.5 pF units across IIN and VOUT. C7 is fourteen units from VOUT to node X. In range B two series NMOS switches of 120/0.13 um join X to IIN. In range A their midpoint is shunted to VPARK by a small switch, and X is kept at VOCM by a 0.15/20 um device that leaves it above 1 Mohm, so C7 follows VOUT and does not load it. The bank is a block of its own at the top level, so the loop bench can break the amplifier loop between the amplifier output and the bank.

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

Each demodulator has three resistor pairs from `inp` and `inn` (the sense amplifier outputs), of 523, 370 and 523 kohm (weights 1 : sqrt 2 : 1), at -45, 0 and +45 degrees (I) or 45, 90 and 135 degrees (Q). Each pair is commutated by a quad of minimum-size NMOS switches. With the LO high the `inp` resistor goes to `outp` and the `inn` resistor to `outn`, and with the LO low they are crossed. A common mode on `inp` and `inn` reaches both integrator inputs alike and cancels. The 20 kohm and 2.65 pF filter that sat on IIN was removed, because the sense amplifier's output pole does its work.

- The resistors are rppd, like the sense amplifier loads, so that A/R does not follow the resistor corners. rhigh moved from -35 % (bcs, 85 C) to +45 % (wcs, -40 C) in a scratch run, against +-9 % for rppd.
- The weight-1 resistors are made of two segments of 514.5 um, to stay within the 1 mm that the PCell draws. The ratio was set with the heads counted, 1.4145 in a scratch operating point at tt.
- Each branch node keeps its 200 fF capacitor. In the break-before-make gap the two nodes of a pair both float, and the charge that their opening switches leave behind is handed to the opposite integrator inputs. The two charges are alike, so they arrive as common mode and the first-order error of the single-ended design cancels. What is left still matters: without the capacitors `error_a_res` gave 0.350 % against 0.260 % with them (scratch `nocap`, tt, 563 kohm resistors), so they stay.

## Lock-in loop

The crossover is A 2.29 gm_r / (gm1 R C_int), where A is the sense gain at f0, R the weight-1 resistor and 2.29 = (4 sqrt2 / pi)(4 / pi) the conversion of the three-branch mixer and the square-wave remodulator. The integrating capacitors are 8 pF (see the integrator notes), so the gain of about 10 is taken out by C_int rather than by R, and the resistor noise referred to IIN falls with the gain.

We measure the crossover from the settling of the `error_a_res` waveform after the release of `hold`. The phasor of VOUT over one chopper period, stepped by one f0 period, approaches its final value along a spiral. Its decay rate is the real part and its rotation rate the imaginary part of the closed-loop pole, so their magnitude is the crossover and their angle the rotation of the loop at f0. A scratch script fits both to the deviations between 0.02 % and 5 % with the detrended phasor of the measurement code. There is no `lockin_loop` bench yet.

| Run | Crossover (kHz) | Rotation (deg) | Decay rate (kHz) | 0.02 % after the release of `hold` (us) | Window check (us) | Loop error |
|---|---|---|---|---|---|---|
| `error_a_res`, tt | 52.6 | 26.3 | 47.2 | 22.2 from 14.3 % | 27 | 0.247 % |
| `error_b_res`, tt | 52.0 | 22.1 | 48.2 | 20.9 from 11.1 % | 27 | 0.039 % |
| `error_a_res`, slow_cold | 45.9 | 30.1 | 39.7 | 25.2 from 10.9 % | 30 | 0.163 % |
| `error_a_res`, fast_hot | 53.6 | 22.7 | 49.5 | 21.7 from 17.0 % | 27 | 0.329 % |

The time to 0.02 % follows from the decay rate and the deviation that the bare amplifier leaves at the release of `hold`. The window check is the end of the last chopper-period window that is still more than 0.02 % from the final phasor, which includes up to one chopper period of averaging. Each run passed the settle check of the post-processing.

`error_a_cap` and `error_b_cap` give 0.235 % and 0.019 % at tt. The `function` bench at tt gives 0.238 % in range A and 0.016 % in range B, a settling time of 38 us to 0.1 % from the release of reset, and 1.055 mW of supply power, of which the sense amplifier draws 0.14 mW.

The sense gain, the rppd and the MIM capacitance move together over the corners. At slow_cold A/(R C_int) is 2 % above tt and at fast_hot 1 % below, from the gains in the table above and scratch runs of the resistors (rppd 16.2 kohm at wcs, -40 C and 13.6 kohm at bcs, 85 C, against 14.9 kohm) with the kit's MIM corners (+-10 %). The lower crossover at slow_cold therefore comes from the rest of the loop, gm_r/gm1 and the larger rotation.

With gm_r = 180 uS and gm1 = 3 mS the expression above gives 47 kHz at tt, against 52.6 kHz measured.

In the lock-in band IIN carries the noise of the sensing path. At 1 MHz in range B (19 pF on IIN) the estimate at tt, with A = 8.8, w_c = 2 pi 52.6 kHz and C_int = 8 pF, is:

| Source | Referred to IIN (pA/rtHz) |
|---|---|
| Demodulator resistors, e^2 = 2.414 pi kT g_r / (A w_c C_int), g_r = (4/pi) gm_r/gm1 | 1.22 |
| Sense amplifier, 12.5 nV/rtHz | 1.50 |
| VREF03 at the 3 nV/rtHz of its budget | 0.36 |
| Sum of squares | 1.97 |

The static `.noise` row (`noise`, 1.34 pA/rtHz at tt) cannot see these terms.

### Supply tone

`supply_tone` gives 31.96 dB at tt, 29.27 dB at slow_cold and 29.46 dB at fast_hot against the specification's 36 dB, from -16.8 dB at tt with the resistor taps on IIN. What is left comes from the amplifier's and VREF03's own supply paths, and the amplifier's dominates.

- With VREF03 replaced by an ideal source inside the IP, the output tone grew from 272 uV to 478 uV (scratch `st_ideal`, tt, 563 kohm resistors), so VREF03's tone partly cancels the amplifier's at tt.
- An AC run in reset (`hold` high, switches static, scratch `hold_ac`, tt, earlier sizes of the sensing path) shows IIN - VREF03 moving by 4.2 mV/V, -47.5 dB against the -70 dB budgeted for the amplifier, and VREF03 by 2.3 mV/V, -53 dB against -74 dB.
- The sense amplifier's own tone, -85 dB referred to its input at tt, adds about 7 uV at the output.
- A lower crossover divides the amplifier's input-referred tone less. The same bench gave 34.6 dB at a crossover near 68 kHz, 32.5 dB at 55 kHz and 31.3 dB at 49 kHz (tt, earlier resistor values).

## Remodulator

A switch quad commutates the integrator outputs at 0 degrees (I) or 90 degrees (Q) into a PMOS pair with a 50 uA tail. gm is 154 uS at a 3/0.5 um device (scratch `remod_dc`), 180 uS with the 3.5 um devices used now by scaling, linear well beyond +-70 mV. The pair feeds `fold2` from its `fold1` side. Scratch `plant` runs with the integrator outputs held at +-50 mV gave +22.6 nA into the matching integrator input and 2 nA into the other one, which confirmed the sign of the loop and a plant phase near -6 degrees.

## DC servo

The plan asked for a PI loop with a 1:100 current attenuator that is bypassed while `hold` is high. A bypass changes the current gain by 100 at the release of `hold`, and any mismatch between the two ratios then steps the current into IIN. In range A a 1 % ratio error is 0.5 nA, which moves VOUT by 0.5 mV/us and takes the slow loop hundreds of microseconds to remove. We therefore switch the gain in the transconductor instead.

- The VOUT error is divided by 10 (900 kohm and 100 kohm to VOCM) and drives a weak-inversion NMOS pair whose tail is 5 nA in range A, 40 nA in range B and ten times that while `hold` is high. The extra tails are switched at their drains.
- The pair drives 10 Mohm in series with 25 pF (PI zero near 640 Hz) with 0.15 pF across it (a pole near 100 kHz that keeps f0 out).
- A minimum-length NMOS with 33 kohm converts the integrator voltage to 0 to 12 uA, and an 80:1 subthreshold mirror sinks 1/80 of it from IIN against a fixed 80 nA source whose gate is referred to VDD.

The integrator state is continuous through the release of `hold`, so the current into IIN does not step. The 80:1 path moves at most about 150 nA, which cannot clear the charge that start-up or a range change leaves on IIN within `hold` (see Design failures). The loop crosses at 1.8 to 2.9 kHz in normal operation. The worst margin is 72.7 deg over both ranges, both modes and DUT currents of -50, 0 and +50 nA (`servo_loop`, tt).

## Bias

IBIAS enters an NMOS diode through 20 kohm and is mirrored, through a copy cascoded from the pin, to a VDD-referred PMOS unit that sources 10 uA into each block and into four reference resistors. VREF03 is 10 uA in 30 kohm, filtered by 500 kohm and 10 pF. VPARK and VCM are 0.3 V each from their own rppd resistors with 2 pF, and VOCM is 0.55 V. The rppd lengths include the heads (scratch `ca_tran` operating point: VREF03 0.301 V, VOCM 0.552 V).

## Design failures

- **Low amplifier gain.** The first sinks (one 48 um device of 8 fingers against a 2 um reference) carried 309 uA instead of 240 uA, so the cascode branch ran at 95 uA and the PMOS mirror went into triode. The open-loop gain was near 120. Fix: every mirror uses fingers of the reference's width, and the cascode bias diode was resized. The gain is now near 280.
- **PMOS cascode in triode.** With vcp at 0.11 V the output cascode had 0.14 V across it. Fix: a 1.5/1 um diode puts vcp near 0.37 V.
- **Loop error from switch charge at the demodulator.** With the real integrator the range-A loop error stayed at 0.6 % (2 pF integrating capacitors) to 1.2 % (1 pF). A current budget at IIN showed that the source capacitance carried 0.5 to 0.8 % of the DUT current, which means a residual of 120 to 180 uV at f0 on the summing node. Wider demodulator switches made it worse (1.2 to 1.5 %). Cause: in the break-before-make gap a branch node floats, the opening switch leaves its channel charge there, and that charge is dumped into the other integrator input at every LO edge. This DC current is nulled by the loop with a residual at f0. Fix: 200 fF on each branch node. The error dropped to 0.1 % with 1 pF integrating capacitors (scratch `exp_vi`, ideal clock sources, range A, resistive DUT).
- **Harmonic folding.** With ideal clocks and ideal integrators the 7th and 9th harmonics of the remodulated current left about 0.1 % of error. Fix: a 3 MHz pole ahead of the mixers, first an RC in each demodulator and now the output pole of the sense amplifier.
- **Supply tone through the demodulator resistors.** The resistors tapped IIN into the integrators' virtual grounds. Within its band the lock-in loop held IIN at their far side, the integrators' input common mode, which followed VDD by 24 % at 1 MHz, and IIN also carried the resistors' noise (`supply_tone` -16.8 dB, `noise` 2.36 pA/rtHz, tt). Fix: the sense amplifier between IIN and VREF03 ahead of fully differential demodulators (`supply_tone` 31.96 dB, `noise` 1.34 pA/rtHz, tt).
- **Sense amplifier supply tone through its bias.** The first sense amplifier fed its PMOS unit from an uncascoded NMOS copy. Its output conductance let the tail current carry the supply tone, and the tail node coupled it through the reference device into VREF03's 10 pF, where it became differential. The tone referred to the input was -74.4 dB at tt, and -88.9 dB with an ideal copy (scratch `sa`). Fix: the copy is cascoded from `ib`.
- **Sense amplifier cascodes in triode at fast_hot.** With 40/0.13 um cascodes the pair drains sat at 0.35 V and the cascodes had 70 mV across them, so the output swing reached the pair again and the input capacitance rose to 111 fF (`sense_amp`, fast_hot). Fix: 20/0.3 um cascodes, whose larger gate voltage lifts the pair drains to 0.44 V at fast_hot.
- **Lock-in crossover above the window.** We first scaled the demodulator resistors from the first design's crossover, which was an estimate near 40 kHz. The first whole-loop run with the sense amplifier (420 kohm, `error_a_res`, tt) settled at a decay rate near 62 kHz, so its crossover was near 68 kHz. Fix: the resistors were resized in steps between 420 and 563 kohm with the crossover measured after each, and set at 523 kohm to centre the corners in the 40 to 60 kHz window.
- **Servo out of range.** The first servo (1:100, 50 kohm, a 4/1 um V to I device) could not reach +-50 nA at tt. The pair's tail sat near 0.43 V, so its output could not go below 0.45 V, and the V to I device conducted 1.3 uA there. Fix: a minimum-length V to I device with its higher threshold, 33 kohm, an 80:1 attenuator and an 80 nA source, which cover the +-50 nA cases of `servo_loop` at tt. The servo DC gain stays low: VOUT sits 0.11 V above VOCM with no DUT current and moves by about 0.27 V over +-50 nA (scratch `sv_op3` operating points before the source was raised to 80 nA).
- **Supply tone through the bias.** The first `supply_tone` run at tt gave -15.9 dB against a limit of 36 dB. An AC run with static switches, IIN held by an ideal source and 1 V on VDD at 1 MHz (scratch `coupling`) showed that the PMOS unit gate of the bias block followed VDD to only 95 %, because the uncascoded NMOS copy that feeds it has an output resistance near 150 kohm. VCM, VPARK and VOCM then moved by 11 to 19 % of the tone. Fix: the copy is cascoded from the IBIAS pin (and likewise the copy into the servo's PMOS units), and the unit gate now follows VDD to 99.6 %, with VCM, VPARK and VOCM at 1.4 to 3.8 %. The same run still shows the integrator input common mode moving by 26 % of the tone, which drives about 2 uA/V into IIN through each demodulator. This path is open (see `signoff/pending`).
- **Hold clamp.** To clear start-up charge we tried a proportional clamp from the divided VOUT error into IIN while `hold` is high (about 2 uS, +-1 uA). With NMOS inputs its output device was in triode at the 0.3 V of IIN and pulled VOUT to 0.3 V (`error_a_cap`, tt, 4.6 % loop error). With PMOS inputs it worked, but at the operating point it shared the DC current of IIN with the PI path, whose DC gain is about as low. At the release of `hold` its share (about 12 nA) stepped away and VOUT ran from 0.55 V to 0.95 V within 40 us (`error_a_cap`, tt, first CI run). The clamp was removed. A clamp needs a servo integrator with far more DC gain, or a clamp that carries no DC.
- **Start-up.** From a supply ramp the DC servo integrator ran to a rail during the ramp, and the 5 nA to 50 nA tails slew its 25 pF far too slowly to return within `hold`, so VOUT stayed railed for about 30 us (`startup`, tt). This row is open.
- **Simulation rate.** The first whole-loop transient ran at about 10 CPU-s per simulated us, against a plan of about 1. See the section below.

## Simulation rate

The first whole-loop bench (`error_a_res`, 66 us, tt, first drivers with delay-cell chains) took more than 30 CPU-minutes and was stopped. With the RC drivers it took 11 minutes for 66 us, about 10 CPU-s per simulated us at a 2 ns step limit and reltol 1e-3. Scratch runs of the first 34 us of the same deck gave:

| Step limit, reltol | CPU (s) | CPU-s per us | Time points | Loop error at 24 to 32 us |
|---|---|---|---|---|
| 2 ns, 1e-3 | 351 | 10.3 | 35969 | 1.936 % |
| 5 ns, 1e-3 | 295 | 8.7 | 27156 | 1.958 % |
| 10 ns, 1e-3 | 269 | 7.9 | 24488 | 2.026 % |
| 5 ns, 3e-3 | 188 | 5.5 | 20553 | 1.938 % |

The benches now use a 5 ns limit with reltol 3e-3. Every LO edge starts two bursts of switching in the drivers (the edge and the end of the break-before-make gap), and the eight LO edges of each f0 period set most of the time points. The bench lengths were cut to fit: 50 us for each loop-error run from reset, both ranges of `function` in one 100 us run with a second reset at 50 us, a 40 us window for the supply tone and 50 us for each zero-input sample.

## First whole sign-off

The first whole `signoff run` of CI on this design (schematic, all three corners) took 2541 s for the spec check, 44 minutes in all on 8 cores, against an aim of 30 minutes.

- At tt the whole loop meets the loop error in both ranges (`function` 0.270 % in range A and 0.039 % in range B, the four `error_*` benches 0.035 to 0.251 %), settles in 40 us and draws 0.919 mW.
- At fast_hot `function` gives 0.659 %. At slow_cold no loop-error bench settles to 0.02 % between its last two chopper periods within the run, and at fast_hot the range-A error benches miss that by a little (0.022 % and 0.025 %). The lock-in loop settles in about 25 us at tt, but a slower tail follows the DC servo, which moves for tens of microseconds after the release of `hold` because its equilibrium differs between the two modes.
- `supply_tone` misses by 53 dB at every corner. The integrator input common mode follows VDD (see Design failures).
- `zero_input` gave 1.78 to 8.70 mV over the 8 mismatch samples with 50 us runs. Its window of the last four chopper periods (18 to 50 us) held the transient of the lock-in loop after the release of `hold`, which reached 29 mV in one sample, while the last chopper period was below 0.5 mV in the two samples read. The bench now runs 74 us, and `signoff sim signoff/atalockin.toml zero_input --corner tt --samples 8` gives 0.11 to 0.47 mV.
- `startup` has not settled 64 us after the supply ramp at any corner.
- The `function` waveform at tt: in the last chopper period of range A VOUT swings from 0.40 to 0.79 V about a DC level of 0.597 V, 47 mV above VOCM, because of the servo's low DC gain. In range B it swings from 0.35 to 0.76 V, and its DC level still climbs from 0.544 to 0.554 V over the last two chopper periods, which the detrended phasor keeps out of the error. The supply draws 0.765 mA at tt. The largest time step is 5 ns.
- `servo_loop` has cases without a unity crossing at slow_cold and fast_hot, where the +-50 nA DUT current saturates the 80:1 path.
