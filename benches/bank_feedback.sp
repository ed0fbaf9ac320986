atalockin feedback bank, admittance from VOUT to IIN against its units, both ranges, 1 MHz
* Each bank has IIN at the summing node level through a 0 V source, whose
* current is the admittance current, and VOUT driven at the output level.
* A lone unit of the same size at the same corner gives Cu. The error is
* taken on the complex ratio, so phase from the switch resistance counts.

* SUPPLY AND LEVELS
vdd vdd 0 {vdd}
vpark vpark 0 0.3
vsum sum 0 0.3

* RANGE A
vrng_a rng_a 0 0
vrngb_a rngb_a 0 {vdd}
vsense_a sum iin_a 0
vout_a out_a 0 dc 0.55 ac 1
xa iin_a out_a vpark rng_a rngb_a 0 cf_bank

* RANGE B
vrng_b rng_b 0 {vdd}
vrngb_b rngb_b 0 0
vsense_b sum iin_b 0
vout_b out_b 0 dc 0.55 ac 1
xb iin_b out_b vpark rng_b rngb_b 0 cf_bank

* UNIT
vsense_u sum iin_u 0
vout_u out_u 0 dc 0.55 ac 1
xu iin_u out_u cap_cmim w=18.2u l=18.2u

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = i(vsense_u)
let ratio_a = i(vsense_a) / (2 * unit)
let ratio_b = i(vsense_b) / (16 * unit)
let cu_ff = abs(unit) / (2 * pi * 1e6) * 1e15
let range_a_pct = abs(ratio_a - 1) * 100
let range_b_pct = abs(ratio_b - 1) * 100
let error = max(range_a_pct, range_b_pct)
echo "unit_ff = $&cu_ff"
echo "range_a_pct = $&range_a_pct"
echo "range_b_pct = $&range_b_pct"
echo "error_pct = $&error"
.endc
.end
