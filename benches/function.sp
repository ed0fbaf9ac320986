atalockin function, bench RC DUT, range A then range B, each from reset
* R || C of 112.5 kohm and 1.414 pF take 1.257 uA at 45 degrees from 100 mV,
* full scale in range A. Range B gets 800 mV for 8 times the current.
* The generator holds range A through the second reset, so VOUT clips for
* about 3 us there and the servo takes VOUT's DC back from about -150 mV.
* Each range therefore runs 11 chopper periods, which lets that recovery
* settle before the last three periods that the settle check reads.
.param f0=1meg release=2u restart=90u range_first=0 range_second=1 leak_second=0
.param stimulus_first=0.1 stimulus_second=0.8 rdut=112.5k cdut=1.414p
.param ramp=0 tone=0 tone_frequency=1.025meg
.param range_time={restart}
.include $ROOT/benches/lib/frame.sp

.control
set num_threads=1
* trtol stays at the 1 that the generator's XSPICE devices force, because
* the default of 7 moved this bench's loop error by up to 0.02 %.

* GENERATOR LINK
* d_cosim opens clockgen.vvp in the run folder, and only warns and then hangs
* when the file is missing, so stop here instead.
set linked = `ln -sf $ROOT/build/clockgen/clockgen.vvp clockgen.vvp && test -f clockgen.vvp && echo 1 || echo 0`
if $linked eq 0
  echo "function: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) i(vsense) v(cfm) i(vcfm) v(cfmb) i(vcfmb) i(vsupply) v(vdd) v(xip.vocm)
tran 5n 180u
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vout) i(vsense) v(cfm) i(vcfm) v(cfmb) i(vcfmb) i(vsupply) v(vdd) v(xip.vocm)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end
