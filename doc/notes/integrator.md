# Chopper integrator

The block is a fully differential active-RC integrator built around a two-stage Miller OTA. The input resistors belong to the demodulator. The block contains the two integrating capacitors (outp to inp, outn to inn, 14.7 pF each in three 4.9 pF units), the OTA, two choppers, a switched-capacitor CMFB and the hold switches. Current flowing into inp drives outp down.

- First stage: PMOS input pair (wells tied to the tail) folded into NMOS sinks, with NMOS and PMOS cascodes. The output nodes a1/a2 sit one PMOS gate voltage below vdd.
- Second stage: PMOS common-source drivers with NMOS sinks. The outputs sit at 0.3 V, so the driver sees most of the supply. Miller compensation (1 pF with a 6 kOhm rppd nulling resistor) is placed across each driver, after the output chopper.
- Choppers: NMOS switches between inp/inn and the pair gates, and transmission gates between a1/a2 and the driver gates. Both are switched by ch/chb at f0/8. The transmission gates are needed because a1/a2 reach 0.9 V in the fast corner.
- Bias: an NMOS diode takes the 10 uA from `ib`. A PMOS reference diode is fed from it through a cascoded mirror. The NMOS cascode gate comes from a two-transistor replica stack, which places the folding sinks at the diode voltage.

| Port | Direction | Level | Use |
|---|---|---|---|
| inp, inn | in | 0.25 to 0.35 V | virtual grounds, DC set by the sense amplifier outputs through the demodulator resistors |
| outp, outn | out | 0.3 V CM, at least +-100 mV differential | to the remodulator |
| ch, chb | in | 0 / vdd | chopper phases, break-before-make |
| hold, holdb | in | 0 / vdd | hold (holdb is not used inside) |
| vcm | in | 0.3 V | output common-mode reference |
| ib | in | 10 uA sunk | bias |
| vdd, vss | supply | | |

## Sizing by hand

NMOS gm/gds at 0.3 V drain-source was only 20 to 30 even at L = 2 to 3 um, while PMOS reached 100 to 200 at 0.5 V (scratch operating points). Gain therefore comes from PMOS output resistance and cascodes, and no NMOS sets a high-impedance node on its own.

- Input pair: 5 uA per side, 16/1 um, gm1 about 80 uS. First stage about 400 with the NMOS cascode, second stage (15 uA per side) about 18.
- Cc = 1 pF gives about 13 MHz of GBW. Rz = 1.3 / gm2, about 6 kohm, moves the zero into the left half-plane.
- At 1.08 V the pair source sits near 0.8 V with a 0.3 V input, which leaves 0.28 V for the tail.
- About 70 uA from vdd, besides the 10 uA into `ib`.

## Common-mode feedback and hold

A control on the folding sinks or on the tail would give positive feedback, because the second stage inverts. Instead, a second PMOS pair steers part of a 10 uA tail into the folding nodes. Its gates are ctl and vcm. When ctl rises, more current enters the folding nodes, a1/a2 rise and the outputs fall. Balance is at ctl = vcm when the mirror ratios are exact.

The SC network follows the usual scheme. Sense capacitors (180 fF) run from each output to ctl. Two sets of 90 fF refresh capacitors alternate, with one set discharged to vcm in each chopper phase while the other set sits between the outputs and ctl. The reference level of ctl equals vcm, so ctl settles at the output common mode and the refresh capacitors carry no charge at balance.

While hold is high, one NMOS joins outp to outn and one joins inp to inn. A third NMOS joins ctl to outp. The common-mode loop then stays closed without the capacitors, and the operating point is well defined. The sense capacitors hold zero charge, which is their value at balance, and the refresh capacitors see 0 V in either chopper phase. We did not tie ctl to a fixed level, because with ctl fixed the output common mode has no feedback and is set only by current ratios. Every hold switch passes about 0.3 V, so holdb is not needed.

Note that the operating point needs one chopper phase high. With ch and chb both low, the OTA gates float and the operating point failed.

## Loop-gain bench

The loops cannot be cut at a port, because the OTA output, the integrating capacitors and the CMFB capacitors meet at outp inside the block. Every kit `cap_cmim` has a 55 mOhm lead resistor to an internal node (for example `x1.xcintp1.1`). A voltage source placed across that resistor is, in effect, a series source in the capacitor branch. The bench places one across each capacitor fed by an output (both units of each integrating capacitor, sense, and both refresh sets) and drives each output with a current source. This cuts every path from the OTA output back to its inputs and to ctl. The refresh branches are cut behind their switch. The switch and the series source can be swapped because the node between them carries only a few fF of junction capacitance.

Middlebrook's double injection gives the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2). Here Tv = -vy / vx comes from the voltage run, and Ti = iy / ix from the current run, where ix is the current into the capacitor branches and iy the rest of the injected current. The differential loop is excited in antiphase on the two sides and the common-mode loop in phase. Each is run with the chopper static in both states and hold low. The margin at a crossing is 180 deg less the magnitude of the wrapped phase. Every crossing is printed, and the worst over all crossings and cases is reported. The differential loop can have a second crossing at low frequency, where the input resistors take over from Cint and the phase is near +90 deg.

With the phases static, ctl is DC-floating. The bench feeds it through a 1e12 H inductor from a behavioural source equal to the output common mode, which is the level that the running circuit reaches. The bench refuses to print the margin if ctl is more than 1 mV from the output common mode, if the common mode is more than 50 mV from 0.3 V, if any injection branch carries no current, or if a case has no crossing. A misnamed flattened node was tried on purpose and tripped these checks. Without them, ngspice would have created a new floating node without any message.

We checked the method in a scratch deck. The block was replaced by a model with the same internal names, a controlled-source OTA and one extra pole. There the loop can be cut exactly at the controlling input of the transconductor. The double injection and the exact cut agreed at 15.3 MHz and 62.73 deg.

## Results

The block figures come from `ngspice -b` on `benches/integrator_block.sp` with 2 pF integrating capacitors and were not repeated with the present 14.7 pF. The loop figures come from `signoff sim signoff/atalockin.toml integrator_loop --corner tt,slow_cold,fast_hot` with 14.7 pF, each input fed through 230 kohm of rppd.

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| OTA DC gain (dB) | 84.1 | 82.6 | 81.2 | integrator_block |
| OTA gain at +-100 mV differential output (dB) | 84.0 | 82.6 | 78.4 | integrator_block |
| OTA gain at 2 MHz (dB) | 15.9 | 16.2 | 15.7 | integrator_block |
| Output CM, hold high (V) | 0.310 | 0.320 | 0.303 | integrator_block |
| CM spikes at the chopper edges (mV pk-pk) | 33 | 18 | 49 | integrator_block |
| Supply current with the 10 uA into ib (uA) | 78.8 | 77.2 | 79.9 | integrator_block |
| Worst phase margin, differential and CM (deg) | 82.1 | 79.6 | 77.2 | integrator_loop |

Both chopper states give the same margins. The CM spikes last about 10 ns and come from switch charge. The integration slope with 5 nA per side was 1 % below I/C at tt and moved by -10 % and +12 % at the slow and fast corners, with the MIM corners.

## Design failures

The figures in this section come from scratch operating-point, loop and transient runs of the schematic, made before each fix.

- The PMOS cascode was in triode at tt (0.04 V across it) in the first operating point. Its bias diode (1/6 um) put pcas at 0.13 V. A 2/2 um diode fixed it.
- The output CM came out 30 to 65 mV above vcm in the first operating-point runs. Three causes were found. A 2 um NMOS finger copied from the 4 um diode gave 4.3 uA instead of 5 uA when slow. The folding sinks sat at 0.21 V against 0.39 V on the diode, and the NMOS output resistance is low. The PMOS loads had only 0.15 V across them. Every mirror now uses equal fingers, the NMOS cascode gate comes from a replica stack, and the PMOS fingers were widened. The error is now 3 to 20 mV (table above).
- The nulling resistors raised a model warning that the terminal voltage exceeded vmax, with their body at vss. The body now goes to vdd.
- The first integrator_block operating point failed with gmin and source stepping. Both chopper phases started low and left the OTA gates floating. The bench now starts with ch high.
- In integrator_block, the inductor that feeds the static instance's ctl stalled the transient at the release of hold (timestep too small). A 1 TOhm resistor was tried next, but it divided ctl in half against ngspice's gmin. The deck now uses 1 GOhm.
- With Cc = 2 pF the differential loop crossed at 5.6 MHz and the OTA had only 10 dB of gain at 2 MHz. Cc = 1 pF doubled both the crossing and the gain and kept more than 80 deg of margin.
- The open-loop unity-gain frequency in integrator_block is not valid above a few MHz. With the inputs driven, the integrating capacitors feed the input straight to the output. The crossing is therefore taken from the loop bench.

## Open points

- The load model follows the block interface (four NMOS gates of 2/0.13 um per output plus 20 fF). If the remodulator turns out to pass the integrator outputs through its switches instead, the load must be checked again.
- During reset one chopper phase must be held high by the clock generator and drivers.
- The CM balance depends on NMOS to PMOS mirror ratios. Mismatch has not been simulated.
- The supply current is within 1 uA of the 80 uA budget at fast_hot when the bias current is counted.
