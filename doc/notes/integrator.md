# Chopper integrator

The block is a fully differential active-RC integrator around a two-stage Miller OTA. The input resistors belong to the demodulator. The block contains the integrating capacitors (outp to inp, outn to inn, 14.7 pF each in three 4.9 pF units), the OTA, two choppers, a switched-capacitor CMFB and the hold switches. Current into inp drives outp down.

- First stage: PMOS input pair (wells on the tail, 5 uA per side, 16/1 um) folded into NMOS sinks, with NMOS and PMOS cascodes. Its outputs a1/a2 sit one PMOS gate voltage below vdd.
- Second stage: PMOS common-source drivers (15 uA per side) with NMOS sinks, outputs at 0.3 V. Miller compensation of 1 pF with a 6 kohm rppd nulling resistor sits across each driver, after the output chopper.
- Choppers: NMOS switches between inp/inn and the pair gates, and transmission gates between a1/a2 and the driver gates, because a1/a2 reach 0.9 V in the fast corner. Both are switched by ch/chb at f0/8.
- Bias: an NMOS diode takes the 10 uA from `ib` and feeds a PMOS reference diode through a cascoded mirror. A two-transistor replica stack sets the NMOS cascode gate, so the folding sinks sit at the diode voltage.

| Port | Direction | Level | Use |
|---|---|---|---|
| inp, inn | in | 0.25 to 0.35 V | virtual grounds, DC from the sense amplifier through the demodulator resistors |
| outp, outn | out | 0.3 V CM, at least +-100 mV differential | to the remodulator |
| ch, chb | in | 0 / vdd | chopper phases, break-before-make |
| hold, holdb | in | 0 / vdd | hold (holdb is not used inside) |
| vcm | in | 0.3 V | output common-mode reference |
| ib | in | 10 uA sunk | bias |

NMOS gm/gds at 0.3 V was only 20 to 30 even at L = 2 to 3 um, against 100 to 200 for PMOS at 0.5 V, so the gain comes from PMOS output resistance and cascodes and no NMOS sets a high-impedance node on its own. The first stage gives about 400 and the second about 18. Cc = 1 pF gives about 13 MHz of GBW, and Rz = 1.3 / gm2 moves the zero into the left half-plane. At 1.08 V the pair source sits near 0.8 V with a 0.3 V input, which leaves 0.28 V for the tail.

## Common-mode feedback and hold

A control on the folding sinks or on the tail would give positive feedback, because the second stage inverts. Instead a second PMOS pair, with gates on ctl and vcm, steers part of a 10 uA tail into the folding nodes. When ctl rises, a1/a2 rise and the outputs fall. Sense capacitors (180 fF) run from each output to ctl, and two sets of 90 fF refresh capacitors alternate, one set discharged to vcm in each chopper phase while the other sits between the outputs and ctl.

While hold is high, NMOS switches join outp to outn, inp to inn and ctl to outp. The common-mode loop then stays closed without the capacitors, the sense capacitors hold zero charge (their value at balance) and the refresh capacitors see 0 V. We did not tie ctl to a fixed level, because the output common mode would then be set only by current ratios. Every hold switch passes about 0.3 V, so holdb is not needed.

Note that the operating point needs one chopper phase high. With ch and chb both low the OTA gates float and the operating point fails.

## Loop-gain bench

The loops cannot be cut at a port, because the OTA output and every capacitor meet at outp inside the block. Every kit `cap_cmim` has a 55 mOhm lead resistor to an internal node (for example `x1.xcintp1.1`). The bench places a voltage source across that resistor in every capacitor branch fed by an output (both units of each integrating capacitor, sense, and both refresh sets behind their switch) and drives each output with a current source.

Middlebrook's double injection gives T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vy / vx and Ti = iy / ix (ix into the capacitor branches). The differential loop is excited in antiphase and the common-mode loop in phase, each with the chopper static in both states and hold low. The margin at a crossing is 180 deg less the magnitude of the wrapped phase, and the worst over all crossings and cases is reported. The differential loop can cross a second time at low frequency, where the input resistors take over from Cint and the phase is near +90 deg.

With the phases static, ctl is DC-floating, so the bench feeds it through a 1e12 H inductor from a source equal to the output common mode. The bench prints no margin if ctl is more than 1 mV from the output common mode, if the common mode is more than 50 mV from 0.3 V, if an injection branch carries no current or if a case has no crossing. Without these checks a misnamed flattened node would silently become a new floating node.

In a scratch deck with a controlled-source OTA model the method agreed with an exact cut (15.3 MHz, 62.73 deg).

## Results

The block figures come from `ngspice -b` on `benches/integrator_block.sp` (schematic) with 2 pF integrating capacitors and were not repeated with the present 14.7 pF. The margins come from `signoff sim signoff/atalockin.toml integrator_loop --corner tt,slow_cold,fast_hot` with 14.7 pF and 230 kohm of rppd into each input.

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| OTA DC gain (dB) | 84.1 | 82.6 | 81.2 | integrator_block |
| OTA gain at +-100 mV differential output (dB) | 84.0 | 82.6 | 78.4 | integrator_block |
| OTA gain at 2 MHz (dB) | 15.9 | 16.2 | 15.7 | integrator_block |
| Output CM, hold high (V) | 0.310 | 0.320 | 0.303 | integrator_block |
| CM spikes at the chopper edges (mV pk-pk) | 33 | 18 | 49 | integrator_block |
| Supply current with the 10 uA into ib (uA) | 78.8 | 77.2 | 79.9 | integrator_block |
| Worst phase margin, differential and CM (deg) | 82.1 | 79.6 | 77.2 | integrator_loop |

Both chopper states give the same margins. The CM spikes last about 10 ns and come from switch charge. With 5 nA per side the integration slope was 1 % below I/C at tt and moved by -10 % and +12 % at the slow and fast corners, with the MIM corners.

## Design failures

Each was found in scratch runs of the schematic.

- The PMOS cascode was in triode at tt, because its 1/6 um bias diode put pcas at 0.13 V. A 2/2 um diode fixed it.
- The output CM sat 30 to 65 mV above vcm, from a mismatched NMOS mirror finger, folding sinks far from the diode voltage and starved PMOS loads. Every mirror now uses equal fingers, the replica stack sets the NMOS cascode gate, and the PMOS fingers are wider.
- The nulling resistors raised a model vmax warning with their body at vss. The body now goes to vdd.
- In integrator_block an inductor on ctl stalled the transient at the release of hold, and 1 TOhm divided ctl against gmin. The deck uses 1 GOhm.
- With Cc = 2 pF the differential loop crossed at 5.6 MHz with only 10 dB of OTA gain at 2 MHz. Cc = 1 pF doubled both and kept more than 80 deg of margin.
- The open-loop unity-gain frequency in integrator_block is not valid above a few MHz, because the integrating capacitors feed the driven inputs straight to the output. The crossing is taken from the loop bench.

## Open points

- The load model follows the block interface (four NMOS gates of 2/0.13 um per output plus 20 fF). If the remodulator passes the integrator outputs through its switches instead, the load must be checked again.
- During reset the clock generator and drivers must hold one chopper phase high.
- The CM balance depends on NMOS to PMOS mirror ratios. Mismatch has not been simulated.
- The supply current is within 1 uA of the 80 uA budget at fast_hot when the bias current is counted.
