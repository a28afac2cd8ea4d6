lna2460 output and desensitisation against input level, fixed 2 dB steps
.include cells/lna2460.sp
.include benches/networks.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vtone24 source tone61 dc 0 sin(0 0 24g)
vtone61 tone61 tone41 dc 0 sin(0 0 61g)
vtone41 tone41 0 dc 0 sin(0 0 41g)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source
set wr_singlescale
set wr_vecnames
set settle = 0.5e-9

* each band alone
set swept = vtone24
set swept_hz = 24g
set watch_a = 24e9
set watch_b = 24e9
set record = sweep_24
.include benches/ladder.sp

set swept = vtone61
set swept_hz = 61g
set watch_a = 61e9
set watch_b = 61e9
set record = sweep_61
.include benches/ladder.sp

* blockers against -40 dBm tones, each ladder after a record with its blocker off
alter @vtone24[sin] = [ 0 6.325e-3 24g ]
set swept = vtone61
set swept_hz = 61g
set watch_a = 24e9
set watch_b = 24e9
set record = blocked_24_by_61
set level_record = blocked_24_by_61_0
.include benches/tone_level.sp
.include benches/ladder.sp

* the 24 GHz small tone of the ladder above goes off, as it is the blocker here
alter @vtone24[sin] = [ 0 0 24g ]
alter @vtone61[sin] = [ 0 6.325e-3 61g ]
set swept = vtone24
set swept_hz = 24g
set watch_a = 61e9
set watch_b = 61e9
set record = blocked_61_by_24
set level_record = blocked_61_by_24_0
.include benches/tone_level.sp
.include benches/ladder.sp

alter @vtone24[sin] = [ 0 6.325e-3 24g ]
set swept = vtone41
set swept_hz = 41g
set watch_a = 24e9
set watch_b = 61e9
set record = blocked_by_41
set level_record = blocked_by_41_0
.include benches/tone_level.sp
.include benches/ladder.sp
.endc
.end
