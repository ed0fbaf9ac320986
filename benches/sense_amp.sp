atalockin sense amplifier, gain, bandwidth, input capacitance, noise and supply tone
* Both demodulators load the outputs with their switches static, into 0.3 V
* sources in place of the integrator virtual grounds. VREF03 is modelled by
* the bias block's 500 kohm and 10 pF, its resistor made noiseless so that the
* noise figure is the amplifier's own. The supply tone is referred to the input
* through the gain at 1 MHz.

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd} ac 0
iib vdd ib 10u

* INPUTS
vin iin 0 dc 0.3 ac 1
vref vref_source 0 dc 0.3
rref vref_source vref 500k noisy=0
cref vref 0 10p

* AMPLIFIER
xsa iin vref sap san ib vdd 0 sense_amp

* DEMODULATOR LOADS
vhi hi 0 {vdd}
vvg virtual 0 0.3
xdi sap san virtual virtual 0 hi hi 0 hi 0 0 demodulator
xdq sap san virtual virtual hi 0 0 hi 0 hi 0 demodulator

.option method=gear reltol=1e-4

.control
set num_threads=1

* OPERATING POINT
op
let cm = (v(sap) + v(san)) / 2
let supply_ua = -i(vdd) * 1e6
let tail = v(xsa.tail)
let drain = v(xsa.d1)
let pin = v(ib)
echo "operating point: tail $&tail V, pair drain $&drain V, ib $&pin V, vdd current $&supply_ua uA"
echo "out_cm_v = $&cm"

* GAIN AND BANDWIDTH
ac dec 50 10k 100meg
let gain = abs(v(sap) - v(san))
let phase = 180 / pi * cph(v(sap) - v(san))
let cin = -imag(i(vin)) / (2 * pi * real(frequency))
meas ac gain_1m find gain at=1meg
meas ac phase_1m find phase at=1meg
meas ac cin_1m find cin at=1meg
meas ac gain_low find gain at=10k
let corner_gain = gain_low / sqrt(2)
meas ac f3db when gain=corner_gain fall=1
let f3db_mhz = f3db / 1e6
let cin_ff = cin_1m * 1e15
echo "gain_1mhz = $&gain_1m"
echo "phase_1mhz_deg = $&phase_1m"
echo "f3db_mhz = $&f3db_mhz"
echo "cin_ff = $&cin_ff"
set gain_at_f0 = "$&gain_1m"

* SUPPLY TONE
alter vin acmag = 0
alter vdd acmag = 1
ac lin 1 1meg 1meg
let tone_out = abs(v(sap) - v(san))
let tone_in_db = db(tone_out / $gain_at_f0)
echo "vdd_tone_db = $&tone_in_db"
alter vdd acmag = 0
alter vin acmag = 1

* NOISE
noise v(sap, san) vin lin 1 1meg 1meg
let en = inoise_spectrum * 1e9
echo "noise_nv_rthz = $&en"
.endc
.end
