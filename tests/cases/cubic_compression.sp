behavioural cubic amplifier, port voltage times 4 less 100 times its cube, in the compression search
vtone24 source tone61 dc 0 sin(0 0 24g)
vtone61 tone61 0 dc 0 sin(0 0 61g)
rsource source rfin 50
rinput rfin 0 50
bamplifier rfout 0 v = 4*v(rfin) - 100*v(rfin)*v(rfin)*v(rfin)
rload rfout 0 50

.control
set num_threads=1
save rfout source
set wr_singlescale
set wr_vecnames
set settle = 0.5e-9
set reference_amplitude = 6.325e-3

set swept = vtone24
set swept_hz = 24g
set watch_a = 24e9
set watch_b = 24e9
set record = compression_24
.include benches/bisection.sp

set swept = vtone61
set swept_hz = 61g
set watch_a = 61e9
set watch_b = 61e9
set record = compression_61
.include benches/bisection.sp
.endc
.end
