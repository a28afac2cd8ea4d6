lna2460 compression, one tone at 24 GHz and then one at 61 GHz
.include cells/lna2460.sp
.include benches/networks.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vtone24 source tone61 dc 0 sin(0 0 24g)
vtone61 tone61 0 dc 0 sin(0 0 61g)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source
set wr_singlescale
set wr_vecnames

* settling before each 1 ns record
set settle = 0.5e-9

* 6.32 mV of EMF is -40 dBm available from 50 ohm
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
