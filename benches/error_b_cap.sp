atalockin loop error, range B, capacitive DUT
* 16 pF from 100 mV is full scale, 10.05 uA.
.param f0=1meg release=2u restart=1 range_first=1 range_second=1 leak_second=0
.param stimulus_first=0.1 stimulus_second=0.1 rdut=1e12 cdut=16p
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
  echo "error_b_cap: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) i(vsense) v(cfmb) i(vcfmb) v(xip.vocm)
tran 5n 58u
set wr_singlescale
set wr_vecnames
wrdata error.dat v(vout) i(vsense) v(cfmb) i(vcfmb) v(xip.vocm)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end
