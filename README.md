# atalockin

atalockin is a lock-in impedance front end for the sensing peripheral of a microcontroller, on IHP SG13G2 (sg13_lv devices, 1.2 V). A charge amplifier integrates the current of the device under test (DUT) on a feedback capacitor Cf of 1 pF or 8 pF. An auxiliary lock-in loop removes the finite-gain error of the amplifier at the excitation frequency f0. The summing-node error is demodulated by I and Q switch mixers, integrated at baseband by two chopper-stabilised integrators, remodulated by switches and injected as a current into the folding nodes of the amplifier. Once the loop has settled, VOUT = Iin / (j 2 pi f0 Cf) with Iin the current leaving IIN into the DUT. A SystemVerilog clock generator makes the quadrature, chopper and hold clocks from a 4 f0 clock, and runs inside every transient through ngspice's `d_cosim` and Icarus.

```
             +---------------- cf_bank: 1 pF, or 8 pF with RANGE -----------------+
             |                                                                     |
 DUT --IIN --+--[input_pair]--(fold1, fold2)--[charge_amp cascodes, output]-------+-- VOUT
   |   0.3 V      |   ^                  ^                                      |
 10 pF        VREF03  |                  | I and Q currents                      |
             |                    [remodulator x2: switch quad -> PMOS pair]      |
             |                                  ^                                |
             +--[sense_amp]==[demodulator x2, 1:sqrt2:1]==[chopper_integrator x2] |
             |                                                                  |
             +--<-- [dc_servo: PI integrator, LO sampler -> V to I -> 16:1] <---+
 CLK4, RST_N, RANGE --> [clockgen.sv in d_cosim] --> [drivers] --> LO 0/45/90/135, chop, hold
```

## Results

Every whole-loop figure below comes from the extracted layout of the input pair, the feedback bank and the demodulators, with the other blocks as schematics. All come from one `.ci/run` on a clean clone with an empty HOME on eight cores (run N5 of the CI notes), in which all four configurations ended SIGNOFF PASS. Rows and own rows that are not met are listed with their reasons in `signoff/pending`. `signoff sim signoff/atalockin.toml BENCH --corner tt` repeats one of them. `doc/datasheet.md` gives the same table with the view of each figure.

| Row | Bench | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| function_typical, function_corners | `function` (RC DUT, range A then B, each from reset) | 0.356 % | 0.359 % | 0.370 % | at most 1 % |
| loop_error_a_res | `error_a_res` | 0.360 % | 0.351 % | 0.373 % | at most 1 % |
| loop_error_a_cap | `error_a_cap` | 0.404 % | 0.366 % | 0.433 % | at most 1 % |
| loop_error_b_res | `error_b_res` | 0.355 % | 0.432 % | 0.325 % | at most 1 % |
| loop_error_b_cap | `error_b_cap` | 0.406 % | 0.417 % | 0.429 % | at most 1 % |
| lockin_settling | `function` | 39 us | 38 us | 45 us | at most 100 us |
| lockin_loop (own row) | `function`, 90 deg less the acquisition's rotation | 79.4 deg | 79.1 deg | 80.6 deg | at least 45 deg |
| supply_power | `function` | 1.059 mW |  |  | at most 1.4 mW |
| supply_tone | `supply_tone` | 39.1 dB | 38.6 dB | 39.8 dB | at least 36 dB |
| zero_input_output | `zero_input`, 8 mismatch samples | 0.017 to 0.176 mV |  |  | at most 1 mV |
| input_noise | `noise` (.noise estimate, switches static, remodulator inputs at VCM) | 1.37 pA/rtHz |  |  | at most 2 pA/rtHz |
| model_agreement | `model_agreement` (model against the transistor loop, range A) | 0.152 % |  |  | at most 0.5 % |
| model_error_2mhz (stretch) | `model_2mhz` (model, worst case at 2 MHz) | 0.546 % | 0.492 % | 0.612 % | at most 1 % |
| charge_amp_stability | `charge_amp_loop` (no load and 2 pF on VOUT) | 53.7 deg | 55.4 deg | 52.3 deg | at least 45 deg |
| integrator_stability | `integrator_loop` | 82.1 deg | 79.6 deg | 77.2 deg | at least 45 deg |
| servo_stability | `servo_loop` | 64.2 deg | 61.8 deg | 60.6 deg | at least 45 deg |
| servo_band (own row) | `servo_band`, `servo_loop` at 200 kHz and 2 MHz | 53.5 deg | 52.2 deg | 46.3 deg | at least 45 deg |
| servo_feedthrough (own row) | `servo_feedthrough`, worst of 200 kHz to 2 MHz | 0.0018 % | 0.0010 % | 0.0179 % | at most 0.05 % |
| servo_level (own row) | `function`, VOUT's DC against VOCM | 5.0 mV | 2.2 mV | 9.7 mV | at most 20 mV |
| sampler_error (own row) | `sampler`, range B at 2 MHz | 2.64 mV | 2.75 mV | 1.87 mV | at most 5 mV |
| startup | `startup` | 67 us | 99 us | 48 us | at most 200 us |
| range_change (own row) | `range_change`, A to B at 2 MHz without reset | 7.0 mV | 4.5 mV | 19.4 mV | at most 20 mV |
| dc_leakage_gain_shift (stretch) | `dc_leak` | 0.030 % | not settled (0.052 % left) | 0.004 % | at most 1 % |
| clockgen_bench | `clockgen_bench` (Icarus) | 0 failures | | | 0 |
| clockgen_reset | `clockgen_reset` (Icarus) | 0 unknown outputs | | | 0 |
| clockgen_routing | `clockgen_flow` (stock OpenROAD flow) | 0 violations | | | 0 |
| clockgen_setup | `clockgen_flow`, slow and fast corners, 5 % derate | 3.432 ns | | | at least 0 |
| clockgen_hold | `clockgen_flow`, slow and fast corners, 5 % derate | 0.091 ns | | | at least 0 |

The drawn leaves' own rows, on their extracted layouts:

| Configuration | Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| `signoff/input_pair.toml` | charge_amp_stability | 54.0 deg | 55.9 deg | 52.3 deg | at least 45 deg |
| `signoff/cf_bank.toml` | feedback_accuracy (`bank_feedback`) | 0.364 % | 0.358 % | 0.399 % | at most 1 % |
| `signoff/demodulator.toml` | loop_error_a_res | 0.139 % | 0.136 % | 0.162 % | at most 1 % |

Each passed DRC in the kit's deck (without density and antenna rules) and LVS. The loop-error rows give the worse of both ranges where a bench runs two. The planted faults of the atalockin and cf_bank configurations were caught in the same run: `vref03_filter_on_wrong_node` (by `input_noise`), `folding_cascodes_too_long` (by `charge_amp_stability`), `lo45_retimed_on_rising_edge` (by `clockgen_bench`) and `c1_bottom_plates_on_ground` (a layout fault, by `bank_feedback`). N5 took 1 h 14 min on eight cores and 489 CPU-minutes of user time (29,357 s), against the aim of 200 CPU-minutes (`ci_time` in `signoff/pending`). `doc/notes/ci.md` has the time of every bench and corner.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog blocks and the drivers |
| IIN | analog in | 0.26 to 0.32 V DC (0.293 V at tt) | summing node, DUT plus up to 10 pF source capacitance |
| VOUT | analog out | 0.505 VDD (0.606 V at tt), +-0.2 V at full scale | drives 0 to 2 pF |
| IBIAS | analog in | 10 uA +-10 % into the pin, which sits at 0.56 to 0.84 V | reference current from the host |
| CLK4 | digital in | 0.8 to 8 MHz | 4 f0 |
| RST_N | digital in | active low | clears the generator and asserts `hold` |
| RANGE | digital in | 0 = range A (1 pF), 1 = range B (8 pF) | drives the range switches directly |

## Blocks

| Block | File | Function |
|---|---|---|
| top level | `circuits/atalockin.spice` | the IP with its pins |
| charge amplifier | `circuits/charge_amp.spice`, `circuits/input_pair.spice` | PMOS-input folded cascode, single-ended output with its own RC compensation, wells of the input pair on the tail |
| feedback bank | `circuits/cf_bank.spice` | 2 + 14 units of 0.5 pF MIM, range-B T-switch with its shunt on VPARK |
| sense amplifier | `circuits/sense_amp.spice` | PMOS pair between IIN and VREF03, gain near 9 at 1 MHz, 3 MHz output pole, differential output at 0.3 V into both demodulators |
| demodulator (x2) | `circuits/demodulator.spice` | fully differential harmonic-reject switch mixer, resistor pairs at -45, 0, +45 degrees (I) or 45, 90, 135 degrees (Q) |
| chopper integrator (x2) | `circuits/chopper_integrator.spice` | fully differential active-RC integrator with 14.7 pF integrating capacitors, chopped OTA, SC CMFB, hold switches |
| remodulator (x2) | `circuits/remodulator.spice` | NMOS switch quad into a degenerated PMOS pair on the folding nodes, 30 uA peak within +-70 mV |
| DC servo | `circuits/dc_servo.spice` | two-stage PI integrator from VOUT against VOCM, fed by bootstrapped bottom-plate samples at 180 and 360 degrees of every LO period, a proportional pair on the held average of each period's two samples, V to I and 16:1 subthreshold attenuator on IIN against a 150 nA source |
| bias | `circuits/bias.spice` | block currents from IBIAS, VREF03, VPARK and VCM as ratios of a diode voltage, VOCM as 0.505 VDD |
| drivers | `circuits/drivers.spice` | kit standard cells, break-before-make pairs |
| clock generator | `rtl/clockgen.sv`, `rtl/clockgen_cosim.sv`, `circuits/clockgen.spice` | LO phases, chopper at f0/8, hold, servo track, share and dump windows, RANGE synchroniser |
| generator layout | `flow/clockgen/` | the generator through the stock OpenROAD flow for sg13g2_stdcell, then timed at the slow and fast corners with a 5 % derate |
| loop model | `model/atalockin.sv`, `measure/model.py` | real-number model of the whole loop, with its parameters from block runs at the same corner |

## Drawn core

The input pair, the feedback bank and the demodulator are drawn by klayout.db scripts under `layout/` from the kit's PCells. Every whole-loop bench runs on their extracted netlists, and each leaf has a configuration of its own with one row on the leaf alone. `doc/notes/layout.md` gives the floor plans, the extracted capacitances and the figures.

| Leaf | Picture | Configuration | Row |
|---|---|---|---|
| `input_pair` | `doc/layout_input_pair.png` | `signoff/input_pair.toml` | charge-amplifier phase margin |
| `cf_bank` | `doc/layout_cf_bank.png` | `signoff/cf_bank.toml` | feedback accuracy, both ranges |
| `demodulator` | `doc/layout_demodulator.png` | `signoff/demodulator.toml` | range-A loop error |

`doc/datasheet.md` is the datasheet. The design notes in `doc/notes/` give the sizing, the runs behind each figure and every design failure met so far with its cause and fix. `doc/design_review.rst` keeps the review of the plan.

## Running

The project needs these tools, which are on the development machines:

- `signoff`, the sign-off command. It runs the benches at every corner of each configuration in `signoff/`, checks the drawn leaves (DRC, LVS, extraction) and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with OSDI and the `d_cosim` code model, Icarus Verilog 13, and the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with its Python module (the drawing scripts), and Magic and netgen, which `signoff` runs for extraction and LVS.
- Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, for the generator's layout.
- Python 3 with NumPy, pytest for the unit tests, and Matplotlib for `make plots` only.

| Command | What it does |
|---|---|
| `make rtl` | compiles the clock generator for `d_cosim` (`build/clockgen/clockgen.vvp`) |
| `make sim` | runs the `function` bench at tt |
| `make bench BENCH=noise CORNER=slow_cold` | runs one bench at one corner |
| `make layout` | draws the three leaves into `build/gds` |
| `make pictures` | draws them and remakes their pictures in `doc` |
| `make test` | the unit tests of the measurement code, then `signoff run` whole on every configuration in `signoff/` |
| `make mismatch` | `zero_input` with 30 mismatch samples at tt |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` |
| `make lockin_sweep` | the lock-in loop at 200 kHz and 2 MHz in both ranges at every corner (`benches/sweeps.toml`) |
| `make flow` | the clock generator through the OpenROAD flow, with its route violations, slacks and size |
| `make model_tb` | the model's self-checking testbench in Icarus |
| `make model_sweep` | block runs at every corner, then the model from 200 kHz to 2 MHz in both ranges (`build/sweeps/model/loop_error.txt`) |
| `make plots` | the datasheet's curves from the model sweep and the run folders of `make test` |

`make test` is the test command, and `.ci/run` installs what it needs and calls it. The clone's path must be in lower case, because ngspice lowercases the line that links the generator into each run folder (CI notes).
