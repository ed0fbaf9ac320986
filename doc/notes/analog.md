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
- **Harmonic folding.** With ideal clocks and ideal integrators the 7th and 9th harmonics of the remodulated current left about 0.1 % of error. Fix: the 3 MHz RC in each demodulator.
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
