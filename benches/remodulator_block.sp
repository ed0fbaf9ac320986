atalockin remodulator block, f0 current for a static integrator output of 70 mV
* The folding nodes are held at their operating level. LO switches at 1 MHz
* through 50 ohm with 1 ns edges, and the integrator outputs sit 35 mV either
* side of 0.3 V, the largest swing the lock-in loop allows.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
.param ihost=10u
ibias vdd ibias {ihost}
xbias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd 0 bias
rca ib_ca 0 60k
rsa ib_sa 0 60k
rii ib_ii 0 60k
riq ib_iq 0 60k
rrq ib_rq 0 60k
rsv ib_sv 0 60k

* LO
vlo lo_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rlo lo_source lo 50
vlob lob_source 0 pulse({vdd} 0 0 1n 1n 499n 1u)
rlob lob_source lob 50

* INTEGRATOR OUTPUTS AND FOLDING NODES
vinp inp 0 0.335
vinn inn 0 0.265
vfold1 fold1 0 0.16
vfold2 fold2 0 0.16
xremod inp inn fold1 fold2 lo lob ib_ri vdd 0 remodulator

.option method=gear reltol=1e-4

.control
set num_threads=1
* TAIL HEADROOM, LO high
op
let tail1 = abs(@n.xremod.xt1.nsg13_lv_pmos[vds]) - abs(@n.xremod.xt1.nsg13_lv_pmos[vdss])
let tail2 = abs(@n.xremod.xt2.nsg13_lv_pmos[vds]) - abs(@n.xremod.xt2.nsg13_lv_pmos[vdss])
let tail_margin_mv = 1000 * min(tail1, tail2)
echo "tail_margin_mv = $&tail_margin_mv"

* F0 CURRENT
* The output current is the difference of the two drain currents, since the
* amplifier's mirror turns the fold2 share around. Its f0 phasor is taken
* over the last whole period.
tran 1n 6u
let out = i(vfold2) - i(vfold1)
let cosine = out * cos(2 * pi * 1e6 * time)
let sine = out * sin(2 * pi * 1e6 * time)
meas tran in_phase integ cosine from=5u to=6u
meas tran quadrature integ sine from=5u to=6u
let peak_f0_ua = 2e6 * sqrt(in_phase^2 + quadrature^2) * 1e6
echo "peak_f0_ua = $&peak_f0_ua"
.endc
.end
