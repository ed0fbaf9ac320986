drivers phases: clock generator and switch drivers from reset

* SUPPLY AND PINS
vvdd vdd 0 {vdd}
vclk clk4_source 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clk4_source clk4 50
vrst rst_source 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_source rst_n 50
vrange range_source 0 0
rrange range_source range 50

* GENERATOR AND DRIVERS
xgen clk4 rst_n range lo0 lo45 lo90 lo135 ch hold track1 track2 share dump vdd 0 clockgen
xdrv lo0 lo45 lo90 lo135 ch hold range track1 track2 share dump
+ true_lo0 comp_lo0 true_lo45 comp_lo45 true_lo90 comp_lo90 true_lo135 comp_lo135
+ true_ch comp_ch true_hold comp_hold true_rng comp_rng
+ true_track1 comp_track1 true_track2 comp_track2 true_share comp_share true_dump comp_dump vdd 0 drivers

* SWITCH LOADS
.subckt switch_gates gate
xgates 0 gate 0 0 sg13_lv_nmos w=1u l=0.13u m=12
cwire gate 0 30f
.ends switch_gates

xload1 true_lo0 switch_gates
xload2 comp_lo0 switch_gates
xload3 true_lo45 switch_gates
xload4 comp_lo45 switch_gates
xload5 true_lo90 switch_gates
xload6 comp_lo90 switch_gates
xload7 true_lo135 switch_gates
xload8 comp_lo135 switch_gates
xload9 true_ch switch_gates
xload10 comp_ch switch_gates
xload11 true_hold switch_gates
xload12 comp_hold switch_gates
xload13 true_rng switch_gates
xload14 comp_rng switch_gates

.option method=gear

.control
set num_threads=1

* GENERATOR LINK
* The generator opens clockgen.vvp in the run folder. d_cosim only warns and
* then hangs when the file is missing, so stop here instead.
set linked = `ln -sf $ROOT/build/clockgen/clockgen.vvp clockgen.vvp && test -f clockgen.vvp && echo 1 || echo 0`
if $linked eq 0
  echo "drivers_phases: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save vdd vvdd#branch true_lo0 comp_lo0 true_lo45 comp_lo45 true_lo90 comp_lo90
+ true_lo135 comp_lo135 true_ch comp_ch true_hold
tran 5n 18.5u

let half = 0.5 * v(vdd)[0]
let missing = 0
let gap_min = 1e3
let gap_max = 0

* GAPS
* A gap runs from the falling output to the rising one, both taken at vdd/2,
* over eight rising and eight falling edges of every LO pair.
foreach phase lo0 lo45 lo90 lo135
  let k = 1
  while k le 8
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(true_$phase)=$&half rise=$&k
    meas tran t_down when v(comp_$phase)=$&half fall=$&k
    let missing = missing + (t_up lt 0) + (t_down lt 0)
    let gap = (t_up - t_down) * 1e9
    let gap_min = gap_min + (gap lt gap_min) * (gap - gap_min)
    let gap_max = gap_max + (gap gt gap_max) * (gap - gap_max)
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(comp_$phase)=$&half rise=$&k
    meas tran t_down when v(true_$phase)=$&half fall=$&k
    let missing = missing + (t_up lt 0) + (t_down lt 0)
    let gap = (t_up - t_down) * 1e9
    let gap_min = gap_min + (gap lt gap_min) * (gap - gap_min)
    let gap_max = gap_max + (gap gt gap_max) * (gap - gap_max)
    let k = k + 1
  end
end

* The chopper pair has two rising edges and one falling edge in the run.
let k = 1
while k le 2
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(true_ch)=$&half rise=$&k
  meas tran t_down when v(comp_ch)=$&half fall=$&k
  let missing = missing + (t_up lt 0) + (t_down lt 0)
  let gap = (t_up - t_down) * 1e9
  let gap_min = gap_min + (gap lt gap_min) * (gap - gap_min)
  let gap_max = gap_max + (gap gt gap_max) * (gap - gap_max)
  let k = k + 1
end
let t_up = -1
let t_down = -1
meas tran t_up when v(comp_ch)=$&half rise=1
meas tran t_down when v(true_ch)=$&half fall=1
let missing = missing + (t_up lt 0) + (t_down lt 0)
let gap = (t_up - t_down) * 1e9
let gap_min = gap_min + (gap lt gap_min) * (gap - gap_min)
let gap_max = gap_max + (gap gt gap_max) * (gap - gap_max)

* PHASE ORDER AND CHOPPER
let t0 = -1
let t45 = -1
let t90 = -1
let t135 = -1
let t0_next = -1
let tch = -1
let tch_next = -1
let thold = -1
meas tran t0 when v(true_lo0)=$&half rise=2
meas tran t0_next when v(true_lo0)=$&half rise=3
meas tran t45 when v(true_lo45)=$&half rise=2
meas tran t90 when v(true_lo90)=$&half rise=2
meas tran t135 when v(true_lo135)=$&half rise=2
meas tran tch when v(true_ch)=$&half rise=1
meas tran tch_next when v(true_ch)=$&half rise=2
meas tran thold when v(true_hold)=$&half fall=1
let missing = missing + (t0 lt 0) + (t0_next lt 0) + (t45 lt 0) + (t90 lt 0) + (t135 lt 0)
let missing = missing + (tch lt 0) + (tch_next lt 0) + (thold lt 0)

* SUPPLY
* Drivers only, over one chopper period of normal running.
meas tran supply_current avg vvdd#branch from=10.02u to=18.02u

if missing gt 0
  echo "drivers_phases: $&missing measures did not run"
else
  echo "gap_min_ns = $&gap_min"
  echo "gap_max_ns = $&gap_max"
  let lag45 = (t45 - t0) * 1e9
  let lag90 = (t90 - t0) * 1e9
  let lag135 = (t135 - t0) * 1e9
  let chop_period = (tch_next - tch) * 1e6
  let chop_ratio = (tch_next - tch) / (t0_next - t0)
  let hold_release = thold * 1e6
  let supply = -supply_current * v(vdd)[0] * 1e6
  echo "lag45_ns = $&lag45"
  echo "lag90_ns = $&lag90"
  echo "lag135_ns = $&lag135"
  echo "chop_period_us = $&chop_period"
  echo "chop_ratio = $&chop_ratio"
  echo "hold_release_us = $&hold_release"
  echo "drivers_uw = $&supply"
end
.endc
.end
