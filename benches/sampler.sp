atalockin servo sampler, equivalent DC error of a full-scale sine
* vg is held at vocm, and the charge that enters it over whole LO periods
* after the sampler has settled is compared with that of a 10 mV DC error.
* The sine's peaks fall on the samples (phase 0) or its zero crossings do
* (phase 90), which are the two cases where unequal settling above and below
* vocm and a slow track show up. A case with VOUT at vocm gives the charge
* that the switches inject. The generator cannot be restarted within a run,
* so the four cases follow each other, 6 LO periods each.

.param f0=2meg range_first=1
.param release=1.06u
.param lo_edge={(floor(release*4*f0)+1)/(4*f0)+0.5n}

* SUPPLY, CLOCK AND RESET
vdd vdd 0 {vdd}
.param ihost=10u
ibias vdd ibias {ihost}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/(4*f0)-1n} {1/(4*f0)})
rclock clock_source clk4 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset reset_source rst_n 50
vrange range 0 {range_first*vdd}

* GENERATOR, DRIVERS AND BIAS
xclk clk4 rst_n range c0 c45 c90 c135 cch chold ctrack1 ctrack2 cshare cdump vdd 0 clockgen
xdrv c0 c45 c90 c135 cch chold range ctrack1 ctrack2 cshare cdump lo0 lo0b lo45 lo45b lo90 lo90b lo135 lo135b
+ ch chb hold holdb rng rngb track1 track1b track2 track2b share shareb dump dumpb vdd 0 drivers
xbias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd 0 bias

* SERVO
* lo0 first rises on the clk4 edge after the release, and the samples sit at
* 180 and 360 deg of the LO.
* Each case fades into the next over 50 ns, since a step on a source that
* meets closed switches stops the solver.
.param fade=50n
.param case_length={6/f0}
.param start1={lo_edge+case_length}
.param start2={lo_edge+2*case_length}
.param start3={lo_edge+3*case_length}
bout vout 0 v=v(vocm)+0.01*v(wdc)+0.2*(v(wcos)*cos(2*pi*{f0}*(time-{lo_edge}))+v(wsin)*sin(2*pi*{f0}*(time-{lo_edge})))
bw1 w1 0 v=min(1,max(0,(time-{start1})/{fade}))
bw2 w2 0 v=min(1,max(0,(time-{start2})/{fade}))
bw3 w3 0 v=min(1,max(0,(time-{start3})/{fade}))
bwdc wdc 0 v=v(w1)-v(w2)
bwcos wcos 0 v=v(w2)-v(w3)
bwsin wsin 0 v=v(w3)
xsv iin vout vocm rng rngb track1 track1b track2 track2b share shareb dump dumpb ib_sv vdd 0 dc_servo
viin iin 0 0.3
evg vg_held 0 vocm 0 1
vvg xsv.vg vg_held 0

* RUN LENGTH AND UNIT COUNT FOR THE CONTROL BLOCK
vstop stop 0 {lo_edge+24/f0}
vunits units 0 {1+7*range_first}

.option method=gear reltol=1e-4

.control
set num_threads=1
set linked = `ln -sf $ROOT/build/clockgen/clockgen.vvp clockgen.vvp && test -f clockgen.vvp && echo 1 || echo 0`
if $linked eq 0
  echo "sampler: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save lo0 vvg#branch xsv.h vocm vdd stop units vout xsv.s1 xsv.s2 xsv.s1b xsv.s2b track1 share dump
tran 5n 13.2u
let half = 0.5 * v(vdd)[0]
let stop = v(stop)[0]
let cs = 0.5e-12 * v(units)[0]
if stop gt 13.2u
  echo "sampler: the run is too short for f0"
  quit 1
end

* CHARGE PER PERIOD IN EACH CASE
* Each case is read over its last four periods.
foreach case 0 1 2 3
  let first = 2 + 6 * $case
  let last = 6 + 6 * $case
  meas tran t_a when v(lo0)=$&half rise=$&first
  meas tran t_b when v(lo0)=$&half rise=$&last
  meas tran q_$case integ vvg#branch from=t_a to=t_b
  meas tran h_$case avg xsv.h from=t_a to=t_b
  meas tran vocm_$case avg vocm from=t_a to=t_b
end

let gain = (q_1 - q_0) / (4 * 2 * cs * 0.01)
echo "sampler gain against 2 Cs per period: $&gain"
let offset_0 = -0.01 * q_0 / (q_1 - q_0) * 1000
let offset_2 = -0.01 * q_2 / (q_1 - q_0) * 1000
let offset_3 = -0.01 * q_3 / (q_1 - q_0) * 1000
let held_0 = (h_0 - vocm_0) * 1000
let held_2 = (h_2 - vocm_2) * 1000
let held_3 = (h_3 - vocm_3) * 1000
echo "VOUT at vocm: equivalent DC error $&offset_0 mV, held average $&held_0 mV from vocm"
echo "sine, peaks on the samples: equivalent DC error $&offset_2 mV, held average $&held_2 mV"
echo "sine, zero crossings on the samples: equivalent DC error $&offset_3 mV, held average $&held_3 mV"
let worst = offset_2
let worst = worst + (abs(offset_3) gt abs(worst)) * (offset_3 - worst)

if (gain gt 0.5) & (gain lt 1.5)
  echo "sampler_gain = $&gain"
  let size = abs(worst)
  echo "sampler_error_mv = $&size"
else
  echo "sampler: gain $&gain is not near 2 Cs per period, so no figure"
end
.endc
.end
