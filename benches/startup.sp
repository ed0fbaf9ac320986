atalockin start-up from a supply ramp, range A
* vdd ramps over 10 us, and the host releases RST_N 2 us after the ramp ends.
* The summing node starts from 0 V and only the DC servo's 150 nA can lift
* it, which takes tens of microseconds after the ramp. The servo's DC then
* settles with a time constant of up to 45 us, and the settle check needs
* the final amplitude, so the run ends at 240 us. At 144 us it failed at tt
* (0.16 % left against 0.1 %), and at 200 us at slow_cold (0.15 %).
.param f0=1meg release=12u restart=1 range_first=0 range_second=0 leak_second=0
.param stimulus_first=0.1 stimulus_second=0.1 rdut=1e12 cdut=2p
.param ramp=10u tone=0 tone_frequency=1.025meg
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
  echo "startup: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) v(xip.vocm)
tran 5n 240u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(xip.vocm)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end
