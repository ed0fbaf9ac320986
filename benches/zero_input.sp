atalockin output at f0 with zero input, range A
* The resistive DUT stays connected with its stimulus at DC.
.param f0=1meg release=2u restart=1 range_first=0 range_second=0 leak_second=0
.param stimulus_first=0 stimulus_second=0 rdut=79.58k cdut=1e-18
.param ramp=0 tone=0 tone_frequency=1.025meg
.param range_time={restart}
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
  echo "zero_input: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout)
tran 5n 74u
set wr_singlescale
set wr_vecnames
wrdata zero_input.dat v(vout)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end
