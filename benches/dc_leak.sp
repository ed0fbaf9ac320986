atalockin gain shift from a 20 nA DUT DC current, range A
* The loop acquires without DC current and its gain is read over the two
* chopper periods before leak_time. 20 nA then steps into the summing node
* without a reset, and the gain is read again at the end.
.param f0=1meg release=2u restart=1 range_first=0 range_second=0 leak_second=0
.param leak_time=58u
* leak_time must equal the --leak of the configuration's post command.
.param stimulus_first=0.1 stimulus_second=0.1 rdut=1e12 cdut=2p
.param ramp=0 tone=0 tone_frequency=1.025meg
.param range_time={restart}
.include $ROOT/benches/lib/frame.sp

* DC LEAK
ileak 0 dut_end pwl(0 0 {leak_time} 0 {leak_time+1n} 20n)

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
  echo "dc_leak: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) i(vsense) v(xip.vocm)
tran 5n 130u
set wr_singlescale
set wr_vecnames
wrdata dc_leak.dat v(vout) i(vsense) v(xip.vocm)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end
