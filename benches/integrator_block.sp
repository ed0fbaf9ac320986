chopper integrator block, DC gain, swing, supply current and transient
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../../../circuits/chopper_integrator.spice

* SHARED SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 0.3
vswitch sw0 0 0.3

* OPEN LOOP, inputs driven, choppers static
vicm icm 0 0.3
vid id 0 dc 0 ac 1
eip oinp icm id 0 0.5
ein oinn icm id 0 -0.5
iibo vdd oib 10u
vcho och 0 {vdd}
vchbo ochb 0 0
vho ohold 0 0
vhbo oholdb 0 {vdd}
xo oinp oinn ooutp ooutn och ochb ohold oholdb vcm oib vdd 0 chopper_integrator
xolp1 sw0 ooutp sw0 0 sg13_lv_nmos w=2u l=0.13u
xolp2 sw0 ooutp sw0 0 sg13_lv_nmos w=2u l=0.13u
xolp3 sw0 ooutp sw0 0 sg13_lv_nmos w=2u l=0.13u
xolp4 sw0 ooutp sw0 0 sg13_lv_nmos w=2u l=0.13u
xoln1 sw0 ooutn sw0 0 sg13_lv_nmos w=2u l=0.13u
xoln2 sw0 ooutn sw0 0 sg13_lv_nmos w=2u l=0.13u
xoln3 sw0 ooutn sw0 0 sg13_lv_nmos w=2u l=0.13u
xoln4 sw0 ooutn sw0 0 sg13_lv_nmos w=2u l=0.13u
colp ooutp 0 20f
coln ooutn 0 20f
* The static control node gets the output common mode through 1 GOhm, open above 1 kHz.
* An inductor here stalled the transient at the release of hold.
bctl octldc 0 v=(v(ooutp)+v(ooutn))/2
rctl octldc xo.ctl 1e9

* TRANSIENT, demodulator resistors, running phases
vddt vddt 0 {vdd}
iibt vddt tib 10u
viin iin 0 0.3
* 0.5 mV across each 100 kOhm gives 5 nA, a 2.5 mV/us ramp on 2 pF
vdem dem 0 pwl(0 0 10u 0 10.001u 0.5m 40u 0.5m 40.001u -0.5m 70u -0.5m 70.001u 0)
ediffp iinp iin dem 0 1
ediffn iinn iin dem 0 -1
xrtp iinp rtp 0 rhigh w=0.5u l=31u b=0
xrtn iinn rtn 0 rhigh w=0.5u l=31u b=0
xmtp rtp vddt tinp 0 sg13_lv_nmos w=1u l=0.13u
xmtn rtn vddt tinn 0 sg13_lv_nmos w=1u l=0.13u
* 125 kHz chopper, 1 ns edges and a 2 ns gap each side, through 50 Ohm
vchs chs 0 pulse({vdd} 0 4u 1n 1n 3.999u 8u)
vchbs chbs 0 pulse(0 {vdd} 4.003u 1n 1n 3.993u 8u)
rch chs tch 50
rchb chbs tchb 50
vhs holds 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vhbs holdbs 0 pwl(0 0 2u 0 2.001u {vdd})
rh holds thold 50
rhb holdbs tholdb 50
xt tinp tinn toutp toutn tch tchb thold tholdb vcm tib vddt 0 chopper_integrator
xtlp1 sw0 toutp sw0 0 sg13_lv_nmos w=2u l=0.13u
xtlp2 sw0 toutp sw0 0 sg13_lv_nmos w=2u l=0.13u
xtlp3 sw0 toutp sw0 0 sg13_lv_nmos w=2u l=0.13u
xtlp4 sw0 toutp sw0 0 sg13_lv_nmos w=2u l=0.13u
xtln1 sw0 toutn sw0 0 sg13_lv_nmos w=2u l=0.13u
xtln2 sw0 toutn sw0 0 sg13_lv_nmos w=2u l=0.13u
xtln3 sw0 toutn sw0 0 sg13_lv_nmos w=2u l=0.13u
xtln4 sw0 toutn sw0 0 sg13_lv_nmos w=2u l=0.13u
ctlp toutp 0 20f
ctln toutn 0 20f

.option method=gear reltol=1e-4

.control
set num_threads=1
* OPERATING POINT WITH HOLD HIGH
op
let cm_hold = (v(toutp) + v(toutn)) / 2
let ctl_hold = v(xt.ctl)
let in_hold = (v(tinp) + v(tinn)) / 2
echo "hold high: output common mode $&cm_hold V, ctl $&ctl_hold V, input common mode $&in_hold V"

* OPEN-LOOP GAIN
* Above a few MHz the integrating capacitors feed the driven inputs straight to the outputs, so the
* unity-gain frequency is taken from the loop bench instead.
ac dec 20 0.1 1g
let gain = db(v(ooutp) - v(ooutn))
meas ac dc_gain_db find gain at=0.1
meas ac gain_2mhz_db find gain at=2e6

* SWING, gain at a differential output of +-100 mV
dc vid -2m 2m 2u
let vod = v(ooutp) - v(ooutn)
let slope = deriv(vod)
meas dc vid_plus when vod=0.1
meas dc vid_minus when vod=-0.1
meas dc gain_plus find slope when vod=0.1
meas dc gain_minus find slope when vod=-0.1
meas dc vod_max max vod
meas dc vod_min min vod
let gain_plus_db = db(abs(gain_plus))
let gain_minus_db = db(abs(gain_minus))
echo "gain at +100 mV $&gain_plus_db dB, at -100 mV $&gain_minus_db dB, output span $&vod_min to $&vod_max V"

* TRANSIENT
tran 5n 80u
let cm = (v(toutp) + v(toutn)) / 2
let vodt = v(toutp) - v(toutn)
meas tran supply_ua avg i(vddt) from=16u to=32u
meas tran cm_release find cm at=2.5u
meas tran cm_first avg cm from=2.002u to=10.002u
meas tran cm_late avg cm from=64.002u to=72.002u
meas tran cm_late_max max cm from=64.002u to=72.002u
meas tran cm_late_min min cm from=64.002u to=72.002u
meas tran cm_settled_max max cm from=64.1u to=67.99u
meas tran cm_settled_min min cm from=64.1u to=67.99u
meas tran vod_a avg vodt from=16u to=24u
meas tran idem avg i(ediffp) from=12u to=40u
meas tran vod_b avg vodt from=32u to=40u
meas tran vod_70 avg vodt from=69u to=70u
let supply = -supply_ua * 1e6
let spike_mv = (cm_late_max - cm_late_min) * 1e3
let ripple_mv = (cm_settled_max - cm_settled_min) * 1e3
let ramp = (vod_b - vod_a) / 16e-6
let ramp_ideal = 2 * idem / 2e-12
echo "supply $&supply uA, output CM after release $&cm_release V, first period $&cm_first V, late $&cm_late V"
echo "CM $&spike_mv mV pk-pk with the edge spikes, $&ripple_mv mV pk-pk from 100 ns after an edge"
echo "ramp $&ramp V/s against $&ramp_ideal V/s from the resistor current on a nominal 2 pF, output at 70 us $&vod_70 V"
.endc
.end
