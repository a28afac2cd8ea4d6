lna2460 model large-signal runs at full and low power, the whole chain driven at rfin by one tone at a time
* benches/model.py puts the kit header and the cells ahead of this.
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vtone source pilot dc 0 sin(0 0 24g)
vpilot pilot 0 dc 0 sin(0 0 24g)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source xdut.c1_edge
set wr_singlescale
set wr_vecnames

* Each stage is read in place, stage 1 from the source to the collector node c1_edge and stage 2
* from there to rfout, so each sees the chain's own impedances and bias. Both read after 1.5 ns, as
* the chain is compared with the model after its stage 2 base has sagged.
set settle = 1.5e-9
set ladder_step = 6
set ladder_resolution = 1.5
set ladder_ceiling = 6
set ladder_rungs = 16

* full power
set prefix = ""
set start_24 = -29
set start_61 = -27
set level_41 = -14
.include benches/model_large_signal_levels.sp

* low power
alter vlow_power dc = 1.2
set prefix = low_power_
set start_24 = -30
set start_61 = -28
set level_41 = -3
.include benches/model_large_signal_levels.sp
.endc
.end
