atalockin gain shift from a 20 nA DUT DC current, range A
* First without DC, then with 20 nA into the summing node from a second reset.
.param f0=1meg release=2u restart=66u range_first=0 range_second=0 leak_second=20n
.param stimulus_first=0.1 stimulus_second=0.1 rdut=1e12 cdut=2p
.param ramp=0 tone=0 tone_frequency=1.025meg
.param range_time={restart}
.include $ROOT/benches/lib/frame.sp

.control
set num_threads=1

* GENERATOR LINK
* d_cosim opens clockgen.vvp in the run folder, and only warns and then hangs
* when the file is missing, so stop here instead.
set linked = `ln -sf $ROOT/build/clockgen/clockgen.vvp clockgen.vvp && test -f clockgen.vvp && echo 1 || echo 0`
if $linked eq 0
  echo "dc_leak: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) i(vsense) v(xip.vocm)
tran 5n 140u
set wr_singlescale
set wr_vecnames
wrdata dc_leak.dat v(vout) i(vsense) v(xip.vocm)
rusage totcputime
.endc
.end
