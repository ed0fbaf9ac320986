atalockin supply tone, 20 mVpp at f0 + 25 kHz, range A
* The loop runs at full scale with the capacitive DUT while the tone rides on vdd.
.param f0=1meg release=2u restart=1 range_first=0 range_second=0 leak_second=0
.param stimulus_first=0.1 stimulus_second=0.1 rdut=1e12 cdut=2p
.param ramp=0 tone=0.01 tone_frequency=1.025meg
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
  echo "supply_tone: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) v(vdd)
tran 5n 74u
set wr_singlescale
set wr_vecnames
wrdata supply_tone.dat v(vout) v(vdd)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end
