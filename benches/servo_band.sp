atalockin DC servo loop gain at the ends of the band, 200 kHz and 2 MHz, both ranges, DUT DC current -50, 0 and +50 nA
.include $ROOT/benches/lib/servo_loop.sp
.param f0=200k f0_second=2meg
.end
