atalockin range change without reset, range A to range B at 2 MHz
* The loop runs in range A at full scale. RANGE then rises without a reset,
* the generator restarts hold, and VOUT's DC level is read after that hold
* against VOCM.
.param f0=2meg release=2u restart=1 range_first=0 range_second=1 leak_second=0
.param stimulus_first=0.1 stimulus_second=0.1 rdut=1e12 cdut=2p
.param ramp=0 tone=0 tone_frequency=2.025meg
.param range_time=13u
.include $ROOT/benches/lib/frame.sp

.control
set num_threads=1
* The generator's XSPICE devices make ngspice cut trtol to 1 for the whole
* circuit, so its default of 7 is set back.
set xtrtol=7

* GENERATOR LINK
* d_cosim opens clockgen.vvp in the run folder, and only warns and then hangs
* when the file is missing, so stop here instead.
set linked = `ln -sf $ROOT/build/clockgen/clockgen.vvp clockgen.vvp && test -f clockgen.vvp && echo 1 || echo 0`
if $linked eq 0
  echo "range_change: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) v(xip.vocm)
tran 5n 30u
set wr_singlescale
set wr_vecnames
wrdata range_change.dat v(vout) v(xip.vocm)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end
