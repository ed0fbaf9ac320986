# atalockin datasheet

atalockin is a lock-in impedance front end for the sensing peripheral of a microcontroller, on IHP SG13G2 with sg13_lv devices at 1.2 V. It turns the current of a device under test (DUT) at f0, from 200 kHz to 2 MHz, into a voltage with a current-to-voltage gain of 1/(j 2 pi f0 Cf), with Cf = 1 pF (range A) or 8 pF (range B).

## Design

A PMOS-input folded-cascode charge amplifier integrates the DUT current on the feedback bank. On its own the amplifier has a loop gain of only 5 to 15 at 1 MHz with 10 pF on its input (a scratch rerun of `charge_amp_loop` at tt, from range A with 2 pF on VOUT to range B), which would leave a gain error of 7 to 18 %. The amplifier compensates its own output, so VOUT may be left unloaded. An auxiliary lock-in loop removes that error at f0:

- A sense amplifier measures the summing node IIN against VREF03 with a gain near 9 and a 3 MHz output pole.
- Two harmonic-reject switch mixers (I and Q, branches weighted 1 : sqrt 2 : 1 at 45 degree steps) demodulate its output.
- Two chopper-stabilised integrators (chopper at f0/8) integrate the I and Q errors at baseband.
- Two switch remodulators commutate the integrator outputs into degenerated PMOS pairs on the amplifier's folding nodes, 45 degrees ahead of their demodulators, which keeps the loop's rotation within 45 degrees over the band.

Once the loop has settled, the f0 component of the summing-node error is held at zero, the whole DUT current flows into Cf, and VOUT = Iin/(j 2 pi f0 Cf), with Iin the current leaving IIN into the DUT. A sampled DC servo sinks the DUT's DC current from IIN and holds VOUT's DC at VOCM. A clock generator makes the four LO phases, the chopper, `hold` and the servo's sampling windows from CLK4 = 4 f0.

```
             +---------------- feedback bank: 1 pF, or 8 pF with RANGE -----------+
             |                                                                     |
 DUT --IIN --+--[input pair]--(folding nodes)--[cascodes, output]-----------------+-- VOUT
   |   0.3 V      |   ^                  ^                                      |
 10 pF        VREF03  |                  | I and Q currents                      |
             |                    [remodulators: switch quad -> PMOS pair]       |
             |                                  ^                                |
             +--[sense amplifier]==[demodulators I, Q]==[chopper integrators]    |
             |                                                                  |
             +--<-- [DC servo: sampled PI integrator -> V to I -> 16:1] <-------+
 CLK4, RST_N, RANGE --> [clock generator] --> [drivers] --> LO 0/45/90/135, chop, hold
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog blocks and the drivers |
| IIN | analog in | 0.26 to 0.32 V DC (0.293 V at tt) | summing node, DUT plus up to 10 pF source capacitance |
| VOUT | analog out | 0.505 VDD (0.606 V at tt), +-0.2 V at full scale | drives 0 to 2 pF |
| IBIAS | analog in | 10 uA +-10 % into the pin, which sits at 0.56 to 0.84 V | reference current from the host |
| CLK4 | digital in | 0.8 to 8 MHz, 50 +- 2 % duty | 4 f0 |
| RST_N | digital in | active low | clears the generator and asserts `hold` |
| RANGE | digital in | 0 = range A (1 pF), 1 = range B (8 pF) | drives the range switches directly |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| f0 (CLK4 / 4) | 0.2 | 1 | 2 | MHz |
| Full-scale output at f0 | | 200 | | mV peak |
| Full-scale DUT current at 1 MHz, range A / B | | 1.26 / 10.1 | | uA peak |
| Source capacitance on IIN | 0 | 10 | 10 | pF |
| DUT DC current into IIN | -50 | 0 | 50 | nA |
| Load on VOUT | 0 | | 2 | pF |
| IBIAS | 9 | 10 | 11 | uA |
| Compliance of the host's IBIAS source, VDD - pin | 0.24 | | | V |

Full scale scales with f0 as 0.2 V times 2 pi f0 Cf. IBIAS sets every block current. The levels do not follow it: VREF03, VPARK and VCM are 3/5 of an NMOS diode's gate voltage, taken by a divider of equal rppd units, and VOCM is 0.505 VDD behind a 10 kHz filter, which is the middle of the output stage's saturated window. Over the three corners and the seven crossings of the bias notes (IBIAS 9 to 11 uA, either resistor extreme) VREF03 spans 0.260 to 0.317 V, VPARK and VCM stay within 1.3 mV of it, and VOCM is 0.545 V at 1.08 V, 0.606 V at 1.2 V and 0.666 V at 1.32 V (`swing_window`, schematic). The IBIAS pin sits at 0.69 V at tt and at most 0.84 V (ss, -40 C, 1.08 V, slow resistors, 11 uA), so the host's source must work with 0.24 V across it at 1.08 V.

## Modes

- **Reset and acquisition.** While RST_N is low the generator holds `hold` high. `hold` joins each integrator's outputs and inputs, so the lock-in loop is open and the amplifier works alone. `hold` stays high for 16 f0 periods after the release of RST_N. The lock-in loop then acquires, and the output settles to 0.1 % of its final phasor within 38 to 45 us of the release at 1 MHz (`function`, extracted core, CI run N5).
- **Range change.** RANGE moves the range switches at once. The feedback bank keeps node X at VPARK, which is built like VREF03 and so sits at IIN's level, in both ranges, so no charge moves. The generator synchronises RANGE and restarts `hold` for 16 f0 periods after a change, and no reset is needed.
- **Clock loss.** If CLK4 stops, the LO and chopper freeze and the integrators can run to a rail. Assert RST_N after CLK4 restarts.
- **Readout.** The specification's gain is the f0 component of VOUT. The remodulators drive the output node with a square-wave current, so VOUT also carries odd harmonics of f0 (11.3 mV at 3 f0 against 199.4 mV at f0 in range A at tt, extracted core). A readout that samples VOUT must reject them, for example by a DFT over whole chopper periods (8/f0). A window of whole chopper periods also cancels the chopper's ripple at f0.

## Results

Every figure names the run that made it and says which view it comes from. "Extracted" means the extracted input pair, feedback bank and demodulators with every other block as a schematic; "schematic" means no drawn leaf is in the bench. Transistor figures are taken without trim, against the drawn capacitor's value at each corner.

Every figure below comes from one `.ci/run` on a clean clone with an empty HOME (run N5 of the CI notes), in which all four configurations ended SIGNOFF PASS.

| Row | Run | View | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|---|
| function_typical, function_corners | `function` (RC DUT, range A then B, each from reset) | extracted | 0.356 % | 0.359 % | 0.370 % | at most 1 % |
| loop_error_a_res | `error_a_res` | extracted | 0.360 % | 0.351 % | 0.373 % | at most 1 % |
| loop_error_a_cap | `error_a_cap` | extracted | 0.404 % | 0.366 % | 0.433 % | at most 1 % |
| loop_error_b_res | `error_b_res` | extracted | 0.355 % | 0.432 % | 0.325 % | at most 1 % |
| loop_error_b_cap | `error_b_cap` | extracted | 0.406 % | 0.417 % | 0.429 % | at most 1 % |
| lockin_settling | `function` | extracted | 39 us | 38 us | 45 us | at most 100 us |
| lockin_loop (own row) | `function`, 90 deg less the acquisition's rotation | extracted | 79.4 deg | 79.1 deg | 80.6 deg | at least 45 deg |
| supply_power | `function` | extracted | 1.059 mW |  |  | at most 1.4 mW |
| supply_tone | `supply_tone` | extracted | 39.1 dB | 38.6 dB | 39.8 dB | at least 36 dB |
| zero_input_output | `zero_input`, 8 mismatch samples | extracted | 0.017 to 0.176 mV |  |  | at most 1 mV |
| input_noise | `noise` (.noise estimate, switches static, remodulator inputs at VCM, so without the integrators' noise) | extracted | 1.37 pA/rtHz |  |  | at most 2 pA/rtHz |
| model_agreement | `model_agreement` (model against the transistor loop, range A) | model and extracted | 0.152 % |  |  | at most 0.5 % |
| model_error_2mhz (stretch) | `model_2mhz` (model, worst case at 2 MHz) | model | 0.546 % | 0.492 % | 0.612 % | at most 1 % |
| charge_amp_stability | `charge_amp_loop` (no load and 2 pF on VOUT) | extracted | 53.7 deg | 55.4 deg | 52.3 deg | at least 45 deg |
| integrator_stability | `integrator_loop` | schematic | 82.1 deg | 79.6 deg | 77.2 deg | at least 45 deg |
| servo_stability | `servo_loop` | extracted | 64.2 deg | 61.8 deg | 60.6 deg | at least 45 deg |
| servo_band (own row) | `servo_band`, `servo_loop` at 200 kHz and 2 MHz | extracted | 53.5 deg | 52.2 deg | 46.3 deg | at least 45 deg |
| servo_feedthrough (own row) | `servo_feedthrough`, worst of 200 kHz to 2 MHz | extracted | 0.0018 % | 0.0010 % | 0.0179 % | at most 0.05 % |
| servo_level (own row) | `function`, VOUT's DC against VOCM | extracted | 5.0 mV | 2.2 mV | 9.7 mV | at most 20 mV |
| sampler_error (own row) | `sampler`, range B at 2 MHz | schematic | 2.64 mV | 2.75 mV | 1.87 mV | at most 5 mV |
| startup | `startup` | extracted | 67 us | 99 us | 48 us | at most 200 us |
| range_change (own row) | `range_change`, A to B at 2 MHz without reset | extracted | 7.0 mV | 4.5 mV | 19.4 mV | at most 20 mV |
| dc_leakage_gain_shift (stretch) | `dc_leak` | extracted | 0.030 % | not settled (0.052 % left) | 0.004 % | at most 1 % |
| clockgen_bench | `clockgen_bench` (Icarus) | RTL | 0 failures |  |  | 0 |
| clockgen_reset | `clockgen_reset` (Icarus) | RTL | 0 unknown outputs |  |  | 0 |
| clockgen_routing | `clockgen_flow` (stock OpenROAD flow) | routed layout | 0 violations |  |  | 0 |
| clockgen_setup | `clockgen_flow`, slow and fast corners, 5 % derate | routed layout | 3.432 ns |  |  | at least 0 |
| clockgen_hold | `clockgen_flow`, slow and fast corners, 5 % derate | routed layout | 0.091 ns |  |  | at least 0 |

The drawn leaves' own rows (extracted): charge amplifier margin with the drawn pair 54.0 / 55.9 / 52.3 deg, feedback accuracy of the bank 0.364 / 0.358 / 0.399 %, loop error with only the demodulators drawn 0.139 / 0.136 / 0.162 % (tt / slow_cold / fast_hot).

## Noise

The specification's row is a static `.noise` estimate with the switches held static: 1.37 pA/rtHz at 1 MHz in range B with 10 pF of source capacitance, at tt (`noise`, extracted core, CI run N5). The bench holds both remodulators' inputs at VCM, so the figure leaves out the integrators' noise, which reaches the folding nodes through the remodulators. ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate.

Within the lock-in band IIN carries the noise of the sensing path instead, which a static analysis cannot see. Its estimate, 2 pi f0 C sqrt(e_sense^2 + e_R^2) with C the 19 pF on IIN in range B, e_sense the sense amplifier's `.noise` input noise with VREF03 and e_R the demodulator resistors' noise referred through the sense gain, is also an estimate, from block runs of `make model_sweep` (schematic blocks, extracted demodulator):

| Corner | In-band estimate (pA/rtHz) | e_sense (nV/rtHz) | e_R (nV/rtHz) |
|---|---|---|---|
| tt | 2.14 | 12.8 | 12.7 |
| slow_cold | 1.94 | 12.0 | 10.1 |
| fast_hot | 2.77 | 14.6 | 19.5 |

At tt and fast_hot it is above the 2 pA/rtHz that the specification sets for the input noise, so a user who needs the noise floor within the lock-in band should expect up to about 2.8 pA/rtHz at 1 MHz in range B.

## Curves

`doc/plots.py` draws these from the run folders of one `make test` and from `make model_sweep` (`make plots`).

![Loop error and lock-in margin against f0](datasheet_loop_error.png)

Loop error at full scale (worse of the resistive and capacitive DUT) and the lock-in loop's margin from 200 kHz to 2 MHz, both ranges, every corner (model, `make model_sweep`). The error stays under 1 % over the whole band, at most 0.61 % (2 MHz, fast_hot, range A). At 200 kHz the model gives 0.34 to 0.49 % and the transistor sweep 0.36 to 0.50 % (Known limits).

![Acquisition](datasheet_acquisition.png)

VOUT after the release of RST_N at 1 MHz in range A with the RC DUT, tt (`function`, extracted core, CI run N5 of the CI notes), and the deviation of its f0 phasor, taken over a sliding chopper period, from its final value. `hold` keeps the lock-in loop open for 16 f0 periods; the loop then removes the amplifier's gain error.

![Supply tone](datasheet_supply_tone.png)

Spectrum of VOUT over a 40 us window with 20 mVpp at f0 + 25 kHz on VDD, range A at full scale with the capacitive DUT, at slow_cold, the worst corner of `supply_tone` (extracted core, CI run N5 of the CI notes). The specification's rejection is the tone on VDD against the tone in VOUT.

## Drawn core

The input pair, the feedback bank and the demodulator are drawn by klayout.db scripts from the kit's PCells. Each passes the kit's DRC deck (without density and antenna rules) and LVS, and has its own sign-off configuration.

| Leaf | Layout | Size |
|---|---|---|
| Input pair, ABBA row of 26 fingers with end dummies | ![input pair](layout_input_pair.png) | 22.1 x 9.9 um |
| Feedback bank, 4 x 4 common centroid with dummies and guard ring | ![feedback bank](layout_cf_bank.png) | 39,428 um2 |
| Demodulator, mirror-symmetric | ![demodulator](layout_demodulator.png) | 81.2 x 137.1 um |

The clock generator goes through the stock OpenROAD flow for sg13g2_stdcell (`flow/clockgen/run.sh`, `clockgen_flow` in the CI run): 103 cells with 20 flops in 1842 um2 on a 70 um core in a 105 um die, no route violation, worst setup slack 3.213 ns (slow corner, 1.08 V, 125 C, the 5 ns output bound of `dump`) and worst hold slack 0.089 ns (fast corner), with cell delays derated by 5 %.

## Known limits

Every row that is not met stands in `signoff/pending`, which CI prints. For a user of the IP these matter:

- **200 kHz.** The loop error at full scale is 0.36 to 0.50 % at 200 kHz in both ranges at every corner (`make lockin_sweep`, schematic with the extracted leaves). The sweep gives no acquisition figure there.
- **DC recovery.** After a large DC excursion, such as the supply ramp or a reset while VOUT clips, VOUT's DC returns to VOCM with a time constant of up to 45 us, and the output amplitude moves with it by about 0.004 % per mV. A readout that needs 0.02 % should wait about 80 us after such an event (`function`, `startup`, schematic).
- **Range change at fast_hot.** Joining range B without a reset steps VOUT's DC by about -55 mV at fast_hot, from the bank switches' channel charge; 17 us later it is 19.2 mV from VOCM (`range_change`, schematic), within the 20 mV of the row with little to spare.
- **DC current at slow_cold.** After a 20 nA step into IIN the gain is still moving by 0.05 % at the end of the 130 us `dc_leak` run at slow_cold, so the stretch row has no figure there. At tt and fast_hot the gain shift is 0.030 % and 0.004 % (CI run N5).
- **In-band noise.** The estimate within the lock-in band is 2.14 pA/rtHz at tt and 2.77 at fast_hot (Noise).
- **Clock loss and reset.** The generator's asynchronous reset has no release synchroniser; RST_N must be released away from a CLK4 rising edge, as a host's reset normally is. After CLK4 stops, assert RST_N.
