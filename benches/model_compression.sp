lna2460 compression of one band and mode for the model bench, after 1.5 ns to settle
* benches/model.py puts the kit header and the cells ahead of this, and sets the band and mode at
* the top of the control block: $swept, $swept_hz, $watch_a, $watch_b and $record, and lp with
* vlow_power.
.include cells/lna2460.sp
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

* Stage 2's base sags for about 1.5 ns after a 24 GHz tone turns on, which the cut stages do not
* show, so the model is compared with the chain after it and not with the compression bench.
set settle = 1.5e-9
set reference_amplitude = 6.325e-3
.include benches/bisection.sp
.endc
.end
