# atalockin datasheet

atalockin is a lock-in impedance front end for the sensing peripheral of a microcontroller, on IHP SG13G2 with sg13_lv devices at 1.2 V. It turns the current of a device under test (DUT) at f0, from 200 kHz to 2 MHz, into a voltage with a current-to-voltage gain of 1/(j 2 pi f0 Cf), with Cf = 1 pF (range A) or 8 pF (range B).

## Design

A PMOS-input folded-cascode charge amplifier integrates the DUT current on the feedback bank. On its own the amplifier has a loop gain of only about 12 at 1 MHz with 10 pF on its input, which would leave a gain error near 7 %. An auxiliary lock-in loop removes that error at f0:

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
| IIN | analog in | 0.3 V DC | summing node, DUT plus up to 10 pF source capacitance |
| VOUT | analog out | 0.55 V, +-0.2 V at full scale | drives up to 2 pF |
| IBIAS | analog in | 10 uA into the pin, which sits near 0.7 V | reference current from the host |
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
| Load on VOUT | | | 2 | pF |
| IBIAS | | 10 | | uA |

Full scale scales with f0 as 0.2 V times 2 pi f0 Cf. IBIAS sets every block current and, through on-chip rppd resistors, the levels VREF03, VPARK, VCM and VOCM. Its tolerance has not been characterised.

## Modes

- **Reset and acquisition.** While RST_N is low the generator holds `hold` high. `hold` joins each integrator's outputs and inputs, so the lock-in loop is open and the amplifier works alone. `hold` stays high for 16 f0 periods after the release of RST_N. The lock-in loop then acquires, and the output settles to 0.1 % of its final phasor within XX us of the release at 1 MHz.
- **Range change.** RANGE moves the range switches at once. The feedback bank keeps node X at 0.3 V in both ranges, so no charge moves. The generator synchronises RANGE and restarts `hold` for 16 f0 periods after a change, and no reset is needed.
- **Clock loss.** If CLK4 stops, the LO and chopper freeze and the integrators can run to a rail. Assert RST_N after CLK4 restarts.
- **Readout.** The specification's gain is the f0 component of VOUT. The remodulators drive the output node with a square-wave current, so VOUT also carries odd harmonics of f0 (11.3 mV at 3 f0 against 199.4 mV at f0 in range A at tt, extracted core). A readout that samples VOUT must reject them, for example by a DFT over whole chopper periods (8/f0). A window of whole chopper periods also cancels the chopper's ripple at f0.

## Results

Every figure names the run that made it and says which view it comes from. "Extracted" means the whole loop with the extracted input pair, feedback bank and demodulators and every other block as a schematic. Transistor figures are taken without trim, against the drawn capacitor's value at each corner.

XX results table

## Noise

The specification's row is a static `.noise` estimate with the switches held static: XX pA/rtHz at 1 MHz in range B with 10 pF of source capacitance, at tt (schematic). ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate. Within the lock-in band IIN carries the noise of the sensing path instead, which a static analysis cannot see. Its estimate from the sense amplifier's and VREF03's noise and the demodulator resistors is XX.

## Curves

XX plots

## Drawn core

The input pair, the feedback bank and the demodulator are drawn by klayout.db scripts from the kit's PCells. Each passes the kit's DRC deck (without density and antenna rules) and LVS, and has its own sign-off configuration.

| Leaf | Layout | Size |
|---|---|---|
| Input pair, ABBA row of 26 fingers with end dummies | ![input pair](layout_input_pair.png) | 22.1 x 9.9 um |
| Feedback bank, 4 x 4 common centroid with dummies and guard ring | ![feedback bank](layout_cf_bank.png) | 39,428 um2 |
| Demodulator, mirror-symmetric | ![demodulator](layout_demodulator.png) | 81.2 x 137.1 um |

The clock generator goes through the sg13g2_stdcell OpenROAD flow: XX.

## Known limits

XX pending
