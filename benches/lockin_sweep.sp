atalockin lock-in loop at another f0, one range from reset, capacitive DUT
* Full scale in either range at any f0: 2 pF of DUT from 100 mV in range A,
* 800 mV in range B. The run is hold, 32 us of acquisition rounded up to
* whole chopper periods, and three chopper periods for the settle check.
.param f0=1meg range_first=0
.param release=2u restart=1 range_second={range_first} leak_second=0
.param stimulus_first={range_first > 0.5 ? 0.8 : 0.1} stimulus_second={stimulus_first}
.param rdut=1e12 cdut=2p ramp=0 tone=0 tone_frequency=1.025meg
.param range_time={restart}
.csparam stop_time={release + 8/f0*(2 + ceil(32u*f0/8) + 3)}
.include $ROOT/benches/lib/frame.sp

.control
set num_threads=1
* trtol stays at the 1 that the generator's XSPICE devices force, because
* the default of 7 moved the loop error at 2 MHz by 0.023 %.

* GENERATOR LINK
* d_cosim opens clockgen.vvp in the run folder, and only warns and then hangs
* when the file is missing, so stop here instead.
set linked = `ln -sf $ROOT/build/clockgen/clockgen.vvp clockgen.vvp && test -f clockgen.vvp && echo 1 || echo 0`
if $linked eq 0
  echo "lockin_sweep: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) i(vsense) v(cfm) i(vcfm) v(cfmb) i(vcfmb) v(xip.vocm)
tran 5n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata error.dat v(vout) i(vsense) v(cfm) i(vcfm) v(cfmb) i(vcfmb) v(xip.vocm)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end
