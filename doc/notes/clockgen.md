# Clock generator and switch drivers

The clock generator (`rtl/clockgen.sv`) makes the four LO phases, the chopper and `hold` from CLK4. It runs inside every ngspice transient through `d_cosim` and Icarus, and the `drivers` block turns its outputs into break-before-make pairs for the switches, using kit standard cells only.

## Generator

A 2-bit Johnson counter on rising CLK4 edges gives `lo0` and `lo90`. Retiming both on falling edges gives `lo45` and `lo135`, an eighth of a period later. A 4-bit counter toggles `chop` on the edge that raises `lo0`, so the chopper runs at f0/8 and each half-period holds four whole LO periods. RANGE passes through two synchroniser flops and a third flop detects a change.

`hold` is asserted by reset and released on the 65th rising CLK4 edge after `rst_n` goes high. That edge also raises `lo0`, so `hold` covers 16 whole LO periods and two whole chopper periods of running clocks. A change of the synchronised RANGE clears the count and asserts `hold` again on the third CLK4 edge after the pin moves, and `hold` then lasts 65 edges. The synchroniser resets to range A, so a part that leaves reset in range B sees one restart and holds for three edges more.

| Port | Direction | Function |
|---|---|---|
| `clk4` | in | 4·f0, 0.8 to 8 MHz |
| `rst_n` | in | active low, asynchronous assert |
| `range` | in | pin level, synchronised inside |
| `lo0`, `lo45`, `lo90`, `lo135` | out | LO phases at f0 |
| `chop` | out | chopper at f0/8, edges on `lo0` rising edges |
| `hold` | out | high in reset and for 16 f0 periods after release or a range change |
| `track1`, `track2` | out | servo sampler, 135 to 180 and 315 to 360 degrees, from the second edge after reset or a range change |
| `dump` | out | servo sampler, 45 to 90 degrees, from count 8 after reset or a range change |

Three more outputs drive the DC servo's sampler, in `hold` and after it. `track1` is high from 135 to 180 degrees of the LO period and `track2` from 315 to 360 degrees, so the servo holds two samples of VOUT exactly half a period apart. `dump` is high from 45 to 90 degrees and moves both samples into the servo integrator. Each window is the product of one falling-edge phase and one rising-edge phase (`lo135 & lo0`, `!lo135 & !lo0`, `lo45 & !lo90`), so its two ends fall on different CLK4 edges and the windows never overlap. The enables come from the hold count and change only on rising edges, where every window is closed or closing. The track windows run in every period after the first edge. The dumps start at count 8, so that both capacitors hold a sample, and then run on through the release of `hold`, which leaves the servo's loop unchanged there. After reset that is 14 dumps in the 16 periods of `hold`. A range change clears the count, so the dumps pause for two periods while the range-B units join or leave the samplers.

The LO, chopper and `hold` outputs come straight from flops with an asynchronous reset, and the three sampler outputs from one AND gate each. Yosys (`read_slang`, `synth`) still maps the design to 20 flops. Its place and route is in Flow below.

## Co-simulation

`rtl/clockgen_cosim.sv` wraps the generator in one input vector and one output vector of nine bits for `d_cosim`. The SPICE port lists map to these vectors MSB first, so `[clk4 rst_n range]` is `pins[2:0]`. The cell `clockgen` in `circuits/clockgen.spice` holds the input bridges (threshold vdd/2, 10 ps), the `d_cosim` instance (10 ps output delay) and the output bridges (0 to vdd, 100 ps edges).

The compiled model is built with:

```
mkdir -p build/clockgen
iverilog -g2012 -o build/clockgen/clockgen.vvp rtl/clockgen_cosim.sv rtl/clockgen.sv
```

We found three things that every deck using the cell must respect:

- signoff replaces `$ROOT` in a deck but not in a cell file, so the cell opens `clockgen.vvp` from the run folder. The deck links it there before the transient, as `benches/drivers_phases.sp` does in its control section.
- With the file missing, `d_cosim` prints only a warning and ngspice then hangs. The same lines in the deck test the link and end the run with exit code 1.
- `d_cosim` keeps its outputs low until Icarus first runs, which is after the operating point. The wrapper sends `hold` and `dump` out inverted and a `d_inverter` in the cell restores each, so the operating point is solved with `hold` high and the servo's sampling capacitors joined to its integrator input. With `dump` low there, those capacitors float between open switches and the operating point does not converge. The other outputs are low in reset anyway.

## Drivers

The three servo sampler outputs each get a complement from an `sg13g2_inv_1` and a true output from a second one, like `hold`, because their windows are 45 degrees apart. Each of the five clocked pairs (four LO phases and the chopper) is gated by two `sg13g2_nor2_2` output stages. The true output is the NOR of the inverted input and a delayed inverted copy, and the complement is the NOR of the input and a delayed copy. Either output falls with the input and rises only once the delayed copy has followed, so both are low for about the delay around every edge.

Each delayed copy is one RC (`rppd` of about 18 kΩ into a `cap_cmim` of about 100 fF) squared by an `sg13g2_inv_1`. The rising-side RC hangs straight on the input pin and the falling-side RC on the input inverter. We chose `rppd` for its small temperature coefficient. With `rhigh` and a 15 fF capacitor the gap spread from 1.15 ns (fast_hot) to 3.5 ns (slow_cold) in scratch runs of one pair (schematic), against 1.31 to 2.62 ns with `rppd`. The x2 NOR keeps the rising edge through its series PMOS under 0.5 ns into 12 gates of 1 µm by 0.13 µm plus 30 fF. `hold` and RANGE need no gap, so each complement comes from an `sg13g2_inv_1` and the true output from a second one.

| Per clocked pair | Cells | MOS devices |
|---|---|---|
| input inverter, two squaring inverters | `sg13g2_inv_1` | 6 |
| output stages | `sg13g2_nor2_2` | 8 |
| two delays | `rppd` w=0.5 µm l=34 µm, `cap_cmim` 8.2 µm by 8.2 µm | |

The block holds 90 MOS devices, 10 resistors and 10 MIM capacitors.

Kit cells used: `sg13g2_inv_1`, `sg13g2_nor2_2`.

## Results

The drivers figures were taken before the three sampler outputs were added and have not been repeated since. They come from scratch runs of `benches/drivers_phases.sp` (clockgen cell plus drivers with the switch loads, schematic) with the kit's corner libraries. Gaps are taken at vdd/2 over eight rising and eight falling edges of every LO pair and three chopper edges.

| Figure | tt | slow_cold | fast_hot | Required |
|---|---|---|---|---|
| `gap_min_ns` | 1.69 | 2.43 | 1.30 | above 1 at tt, above 0.5 |
| `gap_max_ns` | 1.82 | 2.60 | 1.40 | below 3 at tt, below 4 |
| `lag45_ns`, `lag90_ns`, `lag135_ns` | 125, 250, 375 | 125, 250, 375 | 125, 250, 375 | T/8, T/4, 3T/8 |
| `chop_ratio` | 8 | 8 | 8 | f0/8 |
| `hold_release_us` | 18.01 | 18.01 | 18.01 | 2 us + 16 us |
| `drivers_uw` | 1.63 | 1.22 | 2.66 | below 20 |
| CPU-s per simulated us | 2.9 | 2.7 | 2.9 | about 1.5 at tt |

The Icarus benches run without corners:

| Bench | Command | Result |
|---|---|---|
| `clockgen_bench` | `sh benches/clockgen/run.sh clockgen_tb failures` | `failures = 0` |
| `clockgen_reset` | `sh benches/clockgen/run.sh clockgen_reset_tb unknown_outputs` | `unknown_outputs = 0` |

The self-checking bench runs at CLK4 periods of 250, 1250 and 125 ns. It checks every LO edge against `lo0`, the LO period and duty, that each chopper edge lands on a `lo0` rising edge four LO periods after the last, the hold length after reset and its restart on range changes, and each edge of the sampler windows, with no dump overlapping a track window. Mutated copies of the RTL (positive-edge retiming, `lo135` from `lo0`, wrong chopper counts, a short hold, a synchroniser flop too few, a wrong Johnson reset, four sampler mutations) each gave between 3 and 1944 failures. The planted fault `lo45_retimed_on_rising_edge` gives 978. The reset test starts with `rst_n` and RANGE unknown, moves RANGE at random times over 3000 cycles with a fixed seed, pulses reset now and then and samples all nine outputs every nanosecond. A copy without the reset of `chop` gave `unknown_outputs = 1`. Each bench stops itself with `$fatal` after a fixed number of CLK4 cycles, so a hung wait ends the run.

## Flow

`flow/clockgen/run.sh` runs `rtl/clockgen.sv` through the stock ORFS flow for `sg13g2_stdcell` (`config.mk`, `constraint.sdc` beside it) into `build/flow/clockgen`, then times the routed design in one OpenROAD session for each corner (`sta.tcl`) with only that corner's Liberty, the flow's SPEF and cell delays derated by 0.95 early and 1.05 late. `measure/flow.py` reads the reports.

Choices:
- Yosys reads the SystemVerilog through `read_slang` (`SYNTH_HDL_FRONTEND = slang`).
- `CORNERS = slow fast`, so that repair sees both, with `HOLD_SLACK_MARGIN = 0.1` ns against the derate the flow does not apply. Timing repair after the tree added 8 hold buffers (`sg13g2_dlygate4sd3_1`).
- Core 70 by 70 µm in a 105 µm die (cells fill 39 % of the rows). A 55 µm core stopped the PDN (PDN-0185): the platform's TopMetal stripes, 75.6 µm pitch at a 13.6 µm offset, need about 54 µm.
- `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100` for the fanout limit of 8; own tracks (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5) and a layer adjustment of 0.3; fill with `sg13g2_fill_1` and `_2`, no decaps.
- The SDC: CLK4 at 125 ns, with a setup uncertainty of 2.75 ns, which is the 2.5 ns that a duty of 48 % takes from a half-period path plus jitter; 0.1 ns for hold. `rst_n` and RANGE are asynchronous: an input delay of 0 only gives a start, `set_max_delay 10 -ignore_clock_latency` bounds the wire (recovery on the reset pins included) and `set_false_path -hold` drops hold. Each output settles within 5 ns of the CLK4 edge at the pin (`set_max_delay 5`, tree included), with no hold check since the drivers take it asynchronously. Drive `sg13g2_buf_4`, load 20 fF.

Figures from `signoff sim signoff/atalockin.toml clockgen_flow --out build/signoff_flow` (sizes from `make flow`):

| | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 3.213 ns (`dump`, 5 ns output bound) | 4.256 ns |
| worst hold slack | 0.349 ns | 0.089 ns (`chop_count[2]`) |
| worst CLK4 setup slack | 59.15 ns (`lo0` to `lo45`, half period) | 59.51 ns |

Detailed route: 0 violations (22, 4, 0 over three iterations). 103 cells without fill (20 flops, 6 clock buffers, 22 buffers from repair), 1842 µm² of cells. The flow took 55 to 65 s wall on this machine.

Design failures: none met; the only failure was the PDN one above. Open: the RTL releases its reset asynchronously, and the 10 ns bound only keeps the release at every flop within about 1 ns of the pin. A release that close to a rising CLK4 edge may leave the counters one edge apart; nothing in the flow or the benches covers that.

## Problems met

- The first co-simulation ran with the clock on the RANGE input. `d_cosim` maps its port list MSB first, and the wrapper follows that order.
- The reset test first counted six unknown outputs, because its samples fell in the time step of the reset edge. Sampling now sits half a nanosecond off the stimulus grid.
- In the ngspice control section `<` and `>` are redirections, so the deck uses `lt`, `gt` and `le`.
- The first drivers used chains of four `sg13g2_dlygate4sd3_1` cells for each delay and cost about 11 CPU-s per simulated us, because every edge rippled through about 16 gate transitions. One RC and one squaring inverter per delay brought the tt run from 200 s to 53 s.

## Open points

- The drivers cost 2.9 CPU-s per simulated us at tt against about 1.5. Plain cells without a gap gave 0.65, because the second burst of activity that a gap needs after every edge roughly doubles the Newton iterations.
- The rising-side delay depends a little on what drives the input pin. A real flop adds a few kohm to the 18 kohm.
- The gap relies on the delays and not on feedback from the outputs. A mismatch between the two RCs of a pair shifts it by tens of picoseconds against 1.7 ns.
