# Analog core

These notes cover the charge amplifier, the feedback bank, the demodulators, the remodulators, the DC servo, the bias block and the top level. The integrator and the clock path have notes of their own. Figures are from the schematic unless a line says otherwise, and each names the run that made it. Runs named `scratch` were made with `ngspice -b` in a scratch folder with the kit's tt libraries, not through `signoff`, and are not repeated in CI.

## Charge amplifier

The amplifier is a PMOS-input folded cascode with a single-ended output. The input pair (`input_pair`, 2 x 96/0.3 um, wells on the tail) takes 150 uA a side from a 300 uA tail. The folding sinks carry 240 uA each: the pair's 150 uA, 2 x 25 uA from the remodulator tails, and 40 uA for the cascode branch. The output branch sits on `fold1`, the side of the IIN-gated device, so the amplifier inverts from IIN to VOUT. The NMOS cascodes are wide (24/0.3 um) so that the folding nodes have a low impedance at f0. The remodulators inject their whole f0 current there, and the gate-drain capacitance of the input pair couples the folding-node swing back into IIN.

- Open-loop DC gain near 280 (scratch `ca_op`, IIN swept, ideal references).
- Charge-amplifier loop: 67.6 deg worst phase margin over both ranges and 0 and 10 pF source capacitance, crossings from 7.4 MHz (range A, 10 pF) to 78 MHz (range B, 0 pF) (`charge_amp_loop`, tt).
- Without the lock-in loop, the amplifier alone left 6.8 % loop error in range A at 1 MHz (scratch `ca_tran`, remodulator inputs tied to vcm).

## Feedback bank

C1 is two 0.5 pF units across IIN and VOUT. C7 is fourteen units from VOUT to node X. In range B two series NMOS switches of 120/0.13 um join X to IIN. In range A their midpoint is shunted to VPARK by a small switch, and X is kept at VOCM by a 0.15/20 um device that leaves it above 1 Mohm, so C7 follows VOUT and does not load it. The bank is a block of its own at the top level, so the loop bench can break the amplifier loop between the amplifier output and the bank.

## Demodulator

Each demodulator has a 3 MHz RC (20 kohm, 2.65 pF) from IIN to a node `f`, and three rhigh branches from `f` of 341, 241 and 341 kohm (weights 1 : sqrt 2 : 1). Each branch is steered by a minimum-size NMOS pair into one or the other integrator input. The ratio of the branch resistors was set with the heads of the resistor counted (scratch `rt2`: 340.3 and 239.9 kohm for 105 and 74 um, so the centre branch is 74.25 um long). Both demodulators load IIN with 60 kohm in all.

## Remodulator

A switch quad commutates the integrator outputs at 0 degrees (I) or 90 degrees (Q) into a PMOS pair with a 50 uA tail. gm is 154 uS at a 3/0.5 um device (scratch `remod_dc`), 180 uS with the 3.5 um devices used now by scaling, linear well beyond +-70 mV. The pair feeds `fold2` from its `fold1` side. Scratch `plant` runs with the integrator outputs held at +-50 mV gave +22.6 nA into the matching integrator input and 2 nA into the other one, which confirmed the sign of the loop and a plant phase near -6 degrees.

## DC servo

The servo holds VOUT's DC at VOCM by sinking the DUT's DC current from IIN. An integrator compares VOUT with VOCM, a V-to-I turns its output into a current of a few microamperes, and a 16:1 subthreshold attenuator sinks a sixteenth of it from IIN against a fixed 150 nA source whose gate is referred to VDD. The sink covers about 50 to 250 nA, which takes the DUT currents of +-50 nA at every corner with the integrator output between 0.35 and 0.85 V.

- The integrator is a two-stage amplifier (1 uA and 2 uA) with 33 pF (four 8.2 pF MIM units) in series with Rz = 625 kohm as feedback, and 1.6 pF across both. Its input node sits at VOCM, so its DC gain is the amplifier's, and VOUT settles within a few millivolts of VOCM whatever the DUT current.
- In normal operation VOUT reaches the integrator through a 40 kHz low-pass (3.2 Mohm, 1.2 pF) and 25.6 Mohm of rhigh in eight 1 mm segments. The same filtered VOUT drives a weak-inversion PMOS pair whose output current adds to the V-to-I current ahead of the attenuator. Its tail is 100 nA in range A and 800 nA in range B, so the proportional gain follows Cf.
- The V-to-I is a 0.5/2 um NMOS over 120 kohm of rppd. Its threshold puts the integrator output between about 0.35 V and 0.85 V over the whole sink range at every corner.
- Two back-to-back MOS diodes across the input resistor conduct only when the filtered error exceeds about 0.3 V. After a supply ramp they pass about 100 nA into the integrator, which through Rz cuts the sink off at once.

### Hold

While `hold` is high the generator runs the servo's sampler. Capacitor C1 tracks VOUT from 135 to 180 degrees of the LO period and C2 from 315 to 360 degrees, and both are dumped into the integrator input from 45 to 90 degrees of the next period (0.5 pF each, 4 pF in range B). The two samples are half a period apart, so their sum holds no f0 and no odd harmonic of f0, and the integrator output moves once a period by a step proportional to the averaged error, with no f0 in it. The charge per period is 2 Cs times the error whatever f0 is, so the hold loop crosses over at a fixed fraction of f0, about f0/30 in the averaged AC runs below. The continuous paths still pass what the 40 kHz low-pass leaves of f0, by the design values about 0.7 nA at IIN in range A and 6 nA in range B at full scale. Rz turns each charge packet into the proportional term of the hold loop and the 1.6 pF spreads it over about 1 us.

We chose two samples per period instead of an integrate-and-dump pair clocked at f0/2. Both meet the same rules (no f0 on the sink, a crossover that scales with f0, no change of current scale at the release), and two samples need only three windows from the existing LO phases. The difference is that even harmonics of VOUT alias to DC in the samples, so VOUT's DC in `hold` can move by up to the amplitude of its second harmonic, which has not been measured.

The integrator state carries across the release, because no switch changes the integrator's feedback or the attenuator. What does change is the proportional term of the hold loop, Rz times the average sampler current, which leaves with the last dump. It is about 0.33 uS times the averaged error in range A at 1 MHz, so it stays within 25 pA only when the error at the release is below about 80 uV. The dumps stop 1.75 LO periods before the release so that the last packet has decayed.

### Results

All figures are from the schematic. Loop figures come from `servo_loop` at each corner (`signoff sim signoff/atalockin.toml servo_loop --corner CORNER`), with both ranges, DUT DC currents of -50, 0 and +50 nA, and every operating point converged by Newton iteration. Normal is the servo as it runs after `hold`, and hold adds the averaged sampler (1 Mohm in range A, 125 kohm in range B, at 1 MHz).

| Corner | Worst margin | Normal crossover, range A / B | Hold crossover, range A / B |
|---|---|---|---|
| tt | 60.0 deg (hold, range A, +50 nA) | 10.4 to 10.5 kHz / 8.2 to 8.4 kHz | 32 to 35 kHz / 32 to 36 kHz |
| slow_cold | 57.8 deg (hold, range B, -50 nA) | 8.4 kHz / 6.6 to 6.7 kHz | 32 to 37 kHz / 32 to 38 kHz |
| fast_hot | 59.3 deg (hold, range A, +50 nA) | 12.0 to 12.1 kHz / 9.1 kHz | 31 to 33 kHz / 31 to 33 kHz |

The operating points of the same runs give VOUT's DC. In range A it is within 1.7 mV of VOCM at every corner and DUT current, and range B is within 2.2 mV.

| Corner | VOCM | VOUT - VOCM at -50 nA | at 0 | at +50 nA | Integrator output over +-50 nA |
|---|---|---|---|---|---|
| tt | 0.5480 V | -0.49 mV | -0.36 mV | -0.21 mV | 0.80 to 0.48 V |
| slow_cold | 0.5668 V | -0.73 mV | -0.59 mV | -0.43 mV | 0.84 to 0.49 V |
| fast_hot | 0.5205 V | -1.65 mV | -1.52 mV | -1.38 mV | 0.74 to 0.45 V |

`dc_leak` at tt (`signoff sim signoff/atalockin.toml dc_leak --corner tt`) gives no `gain_shift_pct`, because its second run has not settled. VOUT's DC, averaged over 4 us windows of its waveform:

- Without DC current, from reset: within 1.2 mV of VOCM (0.548 V) before and after `hold`, and 3.8 mV below it for a few microseconds after the release. The output amplitude settles at 199.7 mV with |G| = 158.9 kV/A and -90.07 deg.
- With 20 nA into IIN from the second reset (range A): VOUT's DC falls to 0.470 V during `hold` and has come back to 0.499 V at the release. After the release it falls again, to 0.351 V at the end of the run 70 us later, and the last two chopper periods still differ by 0.47 %.

The hold loop has not taken the 20 nA into its integral when `hold` ends, so about 16 nA leave with its proportional term. In normal operation the pair delivers at most 6 nA at IIN in range A and the integral gain moves the sink by about 0.1 nA/us at 0.2 V of error, so VOUT drifts for about 100 us. The case that the plan names (20 nA through `hold` and its release, VOUT near VOCM) therefore fails.

`startup` (150 us, ramp of 10 us, release 2 us after it) does not start the IP at any corner. VOUT stays at the upper rail while the servo's 150 nA lifts IIN from 0 V, then swings through VOCM and stays at the lower rail to the end of the run. At fast_hot the bench prints `ready_us = 113`, but only because the 6.7 mV that is left at f0 on the railed output no longer changes, so that figure is not a start-up.

| Corner | VOUT leaves the upper rail | VOUT's DC over the last 8 us | f0 amplitude there | Bench figure |
|---|---|---|---|---|
| tt | about 40 us | 0.044 V | 8.0 mV | not settled (4.84 %) |
| slow_cold | about 60 us | 0.032 V | 14.9 mV | not settled (39.8 %) |
| fast_hot | about 30 us | 0.069 V | 6.7 mV | 113 us, false |

### Open points

- The normal crossover is 8.4 to 12.1 kHz in range A and 6.6 to 9.1 kHz in range B over the corners, not about 200 Hz. With the attenuator the V-to-I gain is about 0.5 uS at IIN, because the sink must span about 200 nA over the integrator's 0.5 V. A 200 Hz crossover with 45 deg in range A then needs an integral gain near 8e-7 A/V/s at IIN, that is 50 pS into 33 pF, or a 20 Gohm input resistor. Neither a resistor nor a transconductor that small can be drawn or biased here, so the integral gain is set by 25.6 Mohm of input resistor in eight 1 mm segments, and the proportional gain was raised until every case had well over 45 deg.
- Start-up and a DUT current step are large-signal cases that the servo does not yet handle. The proportional term of normal operation saturates at 6 nA at IIN in range A, the integral moves the sink by about 0.1 nA/us, and during a long stay at a rail the integrator winds past its balance. A next cut should give the hold integral a zero near f0/60 (more sampler charge per period or a smaller Ci with a larger Rz) and give normal operation a proportional path with a current range of about 100 nA at IIN.
- The servo draws about 11 uA from VDD with no DUT current (2.5 uA into the PMOS units, 3 uA in the amplifier, 4.8 uA in the V-to-I and its mirror, the pair's tail), rising to about 13 uA at -50 nA, besides the 10 uA that the bias block sources into `ib`. This is an estimate from the design currents, not a simulated figure.
- The averaged hold loop crosses near f0/30, not f0/20, so 16 periods of `hold` are about three of its time constants, and its integral settles more slowly still.
- The hold loop cannot be shown by an AC run. `servo_loop` replaces the sampler by its average (a resistor of 1/(2 Cs f0) at 1 MHz) and leaves out the sampling delay of about 0.6 f0 period.

## Bias

IBIAS enters an NMOS diode through 20 kohm and is mirrored, through a copy cascoded from the pin, to a VDD-referred PMOS unit that sources 10 uA into each block and into four reference resistors. VREF03 is 10 uA in 30 kohm, filtered by 500 kohm and 10 pF. VPARK and VCM are 0.3 V each from their own rppd resistors with 2 pF, and VOCM is 0.55 V. The rppd lengths include the heads (scratch `ca_tran` operating point: VREF03 0.301 V, VOCM 0.552 V).

## Design failures

- **Low amplifier gain.** The first sinks (one 48 um device of 8 fingers against a 2 um reference) carried 309 uA instead of 240 uA, so the cascode branch ran at 95 uA and the PMOS mirror went into triode. The open-loop gain was near 120. Fix: every mirror uses fingers of the reference's width, and the cascode bias diode was resized. The gain is now near 280.
- **PMOS cascode in triode.** With vcp at 0.11 V the output cascode had 0.14 V across it. Fix: a 1.5/1 um diode puts vcp near 0.37 V.
- **Loop error from switch charge at the demodulator.** With the real integrator the range-A loop error stayed at 0.6 % (2 pF integrating capacitors) to 1.2 % (1 pF). A current budget at IIN showed that the source capacitance carried 0.5 to 0.8 % of the DUT current, which means a residual of 120 to 180 uV at f0 on the summing node. Wider demodulator switches made it worse (1.2 to 1.5 %). Cause: in the break-before-make gap a branch node floats, the opening switch leaves its channel charge there, and that charge is dumped into the other integrator input at every LO edge. This DC current is nulled by the loop with a residual at f0. Fix: 200 fF on each branch node. The error dropped to 0.1 % with 1 pF integrating capacitors (scratch `exp_vi`, ideal clock sources, range A, resistive DUT).
- **Harmonic folding.** With ideal clocks and ideal integrators the 7th and 9th harmonics of the remodulated current left about 0.1 % of error. Fix: the 3 MHz RC in each demodulator.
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
