# Clock generator and switch drivers

The clock generator (`rtl/clockgen.sv`) makes the four LO phases, the chopper, `hold` and the DC servo's sampler windows from CLK4, and runs inside every ngspice transient through `d_cosim` and Icarus. The `drivers` block turns its outputs into switch drive from kit standard cells.

## Generator

A 2-bit Johnson counter on rising CLK4 edges gives `lo0` and `lo90`, and retiming both on falling edges gives `lo45` and `lo135` an eighth of a period later. A 4-bit counter toggles `chop` on the edge that raises `lo0`, so each chopper half-period holds four whole LO periods. RANGE passes through two synchroniser flops, and a third flop detects a change.

`hold` is asserted by reset and released on the 65th rising CLK4 edge after `rst_n` goes high. That edge also raises `lo0`, so `hold` covers 16 whole LO periods and two whole chopper periods. A RANGE change asserts `hold` again on the third CLK4 edge after the pin moves, for another 65 edges. The synchroniser resets to range A, so a part that leaves reset in range B holds for three edges more.

| Port | Direction | Function |
|---|---|---|
| `clk4` | in | 4 f0, 0.8 to 8 MHz |
| `rst_n` | in | active low, asynchronous assert |
| `range` | in | pin level, synchronised inside |
| `lo0`, `lo45`, `lo90`, `lo135` | out | LO phases at f0 |
| `chop` | out | chopper at f0/8, edges on `lo0` rising edges |
| `hold` | out | high in reset and for 16 f0 periods after release or a range change |
| `track1` | out | servo sample, 135 to 180 deg (`track_enable && lo135 && lo0`) |
| `track2` | out | servo sample, 315 to 360 deg (`track_enable && !lo135 && !lo0`) |
| `share` | out | servo held average, 0 to 45 deg (`track_enable && lo0 && !lo45`) |
| `dump` | out | servo integrator, 45 to 90 deg (`dump_enable && lo45 && !lo90`) |

The servo takes two samples of VOUT half a period apart. `share` follows the second one and joins the range-A samples to the servo's held average, and `dump` then moves every sample into the servo integrator. Each window is the product of one falling-edge phase and one rising-edge phase, so its two ends fall on different CLK4 edges and no two windows overlap. The enables come from the hold count and change only on rising edges, where every window is closed or closing. Track and share windows run in every period after the first edge. Dumps start at count 8, once both capacitors hold a sample, and run on through the release of `hold` so that the servo's loop does not change there. After a range change the dumps pause for two periods while the range-B units join or leave the samplers.

The LO, chopper and `hold` outputs come straight from flops, and each sampler output from one AND gate. Yosys (`read_slang`, `synth`) mapped the design to 20 flops in the run before `share` was added.

## Co-simulation

`rtl/clockgen_cosim.sv` wraps the generator in a 3-bit input vector `{clk4, rst_n, range}` and a 10-bit output vector `{lo0, lo45, lo90, lo135, chop, hold_n, track1, track2, share_n, dump_n}`. `d_cosim` maps the SPICE port lists to them MSB first. The cell `clockgen` in `circuits/clockgen.spice` adds the bridges (threshold vdd/2 in, 0 to vdd with 100 ps edges out) and one `d_inverter` each for `hold`, `share` and `dump`.

`make rtl` builds `build/clockgen/clockgen.vvp`. Every deck that uses the cell must respect two things:

- signoff replaces `$ROOT` in a deck but not in a cell file, so the cell opens `clockgen.vvp` from the run folder. The deck must link it there before the transient and end with exit code 1 if the link fails (as `benches/drivers_phases.sp` does), because with the file missing `d_cosim` only warns and ngspice hangs.
- `d_cosim` keeps its outputs low until Icarus first runs, which is after the operating point. `hold`, `share` and `dump` therefore leave the generator inverted, so that they are asserted at the operating point and no servo sampler node floats. With `dump` low there, the operating point did not converge.

## Drivers

The four LO phases and the chopper each get a break-before-make pair of `sg13g2_nor2_2` stages. The true output is the NOR of the inverted input and a delayed inverted copy, and the complement the NOR of the input and a delayed copy. Either output falls with the input and rises only after the delay, so both are low for about the delay around every edge.

Each delay is one RC (`rppd` of about 18 kΩ into a `cap_cmim` of about 100 fF) squared by an `sg13g2_inv_1`. `rppd` was chosen for its small temperature coefficient (gap 1.31 to 2.62 ns over the corners in scratch runs of one pair, schematic, against 1.15 to 3.5 ns with `rhigh` and 15 fF). The x2 NOR keeps the rising edge under 0.5 ns into 12 gates of 1 µm by 0.13 µm plus 30 fF. A pair thus contains three `sg13g2_inv_1`, two `sg13g2_nor2_2`, and two `rppd` (w=0.5 µm, l=34 µm) and `cap_cmim` (8.2 µm square) delays.

`hold`, RANGE, `track1` and `track2` need no gap. Each complement comes from an `sg13g2_inv_1` and the true output from a second one. The servo times the end of each track window itself: its bottom-plate switches open first, then the track switches, and then the bottom plates close again.

`share` and `dump` fall at once and rise late, through one RC squared by an inverter into an `sg13g2_nor2_1`. The rising edge of `share` is delayed by about 6 ns (400 fF), so that the servo has closed C2's bottom plate again, and that of `dump` by about 1.5 ns (100 fF). Each complement is the delayed true output inverted, because each drives a transmission gate whose PMOS must not open ahead of its NMOS.

## Results

The drivers figures come from scratch runs of `benches/drivers_phases.sp` (clockgen cell and drivers with the switch loads, schematic). They were taken before the sampler outputs were added and have not been repeated since. Gaps are taken at vdd/2.

| Figure | tt | slow_cold | fast_hot | Required |
|---|---|---|---|---|
| `gap_min_ns` | 1.69 | 2.43 | 1.30 | above 1 at tt, above 0.5 |
| `gap_max_ns` | 1.82 | 2.60 | 1.40 | below 3 at tt, below 4 |
| `lag45_ns`, `lag90_ns`, `lag135_ns` | 125, 250, 375 | 125, 250, 375 | 125, 250, 375 | T/8, T/4, 3T/8 |
| `chop_ratio` | 8 | 8 | 8 | f0/8 |
| `hold_release_us` | 18.01 | 18.01 | 18.01 | 2 us + 16 us |
| `drivers_uw` | 1.63 | 1.22 | 2.66 | below 20 |
| CPU-s per simulated us | 2.9 | 2.7 | 2.9 | about 1.5 at tt |

The Icarus benches run without corners (`sh benches/clockgen/run.sh clockgen_tb failures` and `sh benches/clockgen/run.sh clockgen_reset_tb unknown_outputs`). The self-checking testbench runs at CLK4 periods of 250, 1250 and 125 ns and checks every output edge and the hold length after reset and range changes. `share` must rise at 0 deg and fall at 45 deg, and no track, share or dump window may overlap another. It counts 16 windows of each track, 16 shares and 14 dumps in `hold` after reset, and 40 of each in the 40 LO periods after. The reset test starts with `rst_n` and RANGE unknown, moves RANGE at random over 3000 cycles, pulses reset now and then and samples all ten outputs every nanosecond. Each bench ends itself with `$fatal` after a fixed number of cycles, so a hung wait ends the run.

In the run before `share` was added, mutated copies of the RTL (LO retiming, chopper count, hold, synchroniser, Johnson reset and four sampler mutations) each gave between 3 and 1944 failures, the planted fault `lo45_retimed_on_rising_edge` gave 978, and a copy without the reset of `chop` gave `unknown_outputs = 1`.

## Flow

`flow/clockgen/run.sh` runs the generator through the stock ORFS flow for `sg13g2_stdcell`, then times the routed design per corner (`sta.tcl`) with that corner's Liberty, the flow's SPEF and cell delays derated by 0.95 early and 1.05 late.

- `CORNERS = slow fast`, so that repair sees both, with `HOLD_SLACK_MARGIN = 0.1` ns to cover the derate that the flow does not apply.
- CLK4 at 125 ns with a setup uncertainty of 2.75 ns, which is the 2.5 ns that a 48 % duty takes from a half-period path plus jitter.
- `rst_n` and RANGE are asynchronous. `set_max_delay 10 -ignore_clock_latency` bounds the wire (recovery at the reset pins included), and `set_false_path -hold` drops hold.
- Each output must settle within 5 ns of the CLK4 edge at the pin (`set_max_delay 5`, tree included). The outputs have no hold check, because the drivers take them asynchronously.

The size, route violations and slacks in the datasheet (Drawn core) come from `clockgen_flow` in the run before `share` was added and have not been repeated. The worst setup slack is the output bound of `dump` (slow corner), the worst hold slack is on `chop_count[2]` (fast corner), and the worst CLK4 setup slack was 59.15 ns (`lo0` to `lo45`, half period). Timing repair added 8 hold buffers.

## Design failures

- The first co-simulation had the clock on the RANGE input, because `d_cosim` maps its port list MSB first. The wrapper now follows that order.
- The reset test counted six unknown outputs, because its samples fell in the time step of the reset edge. Sampling now sits 0.5 ns off the stimulus grid.
- `<` and `>` are redirections in the ngspice control section, so the deck uses `lt`, `gt` and `le`.
- A 55 µm core stopped the PDN (PDN-0185), because the TopMetal stripes need about 54 µm. The core is now 70 µm in a 105 µm die.
- Delays of four `sg13g2_dlygate4sd3_1` cells cost about 11 CPU-s per simulated us, because every edge rippled through about 16 gates. One RC and a squaring inverter per delay fixed it.

## Open points

- The drivers cost 2.9 CPU-s per simulated us at tt against about 1.5. Plain cells without a gap gave 0.65, because the second burst of activity after every edge roughly doubles the Newton iterations.
- The rising-side RC hangs straight on the input pin, so its delay depends a little on what drives the pin. A real flop adds a few kohm to the 18 kohm.
- The gap relies on the delays, not on feedback from the outputs. A mismatch between the two RCs of a pair shifts it by tens of picoseconds against 1.7 ns.
- The reset is released asynchronously, and the 10 ns bound only keeps the release at every flop within about 1 ns of the pin. A release that close to a rising CLK4 edge may leave the counters one edge apart, and nothing in the flow or the benches covers that.
