lna2460 three tones at once, -40 dBm each
.include cells/lna2460.sp
.include benches/networks.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
* 6.32 mV of EMF is -40 dBm available from 50 ohm
vtone24 source tone40 dc 0 sin(0 6.32m 24g)
vtone40 tone40 tone60 dc 0 sin(0 6.32m 40g)
vtone60 tone60 0 dc 0 sin(0 6.32m 60g)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
tran 0.25p 1n 0 0.25p
linearize v(rfout) v(source)
let rfout = v(rfout)
let source = v(source)
set wr_singlescale
set wr_vecnames
wrdata concurrent.dat rfout source
.endc
.end
