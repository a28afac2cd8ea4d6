lna2460 desensitisation, each band by the other and both by a 41 GHz blocker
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

* blocker off in each reference record, small tones of 6.32 mV EMF at -40 dBm
set reference_amplitude = 0

alter @vtone24[sin] = [ 0 6.325e-3 24g ]
set swept = vtone61
set swept_hz = 61g
set watch_a = 24e9
set watch_b = 24e9
set record = desense_24_by_61
.include benches/bisection.sp
alter @vtone24[sin] = [ 0 0 24g ]

alter @vtone61[sin] = [ 0 6.325e-3 61g ]
set swept = vtone24
set swept_hz = 24g
set watch_a = 61e9
set watch_b = 61e9
set record = desense_61_by_24
.include benches/bisection.sp

alter @vtone24[sin] = [ 0 6.325e-3 24g ]
set swept = vtone41
set swept_hz = 41g
set watch_a = 24e9
set watch_b = 61e9
set record = desense_by_41
.include benches/bisection.sp
.endc
.end
