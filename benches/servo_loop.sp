atalockin DC servo loop gain at 1 MHz, both ranges, DUT DC current -50, 0 and +50 nA
.include $ROOT/benches/lib/servo_loop.sp
.param f0=1meg f0_second=0
.end
