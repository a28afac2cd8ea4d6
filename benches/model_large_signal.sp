lna2460 model large-signal blocks, each stage of the cut chain driven by one tone at a time
* benches/model.py puts the kit header, the cells and the cut top level lna2460_cut ahead of this.
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out stage1_out stage2_in lna2460_cut

* stage 1 from a 50 ohm source at rfin to a 50 ohm port at its collector node
vtone1 stage1_source pilot1 dc 0 sin(0 0 24g)
vpilot1 pilot1 0 dc 0 sin(0 0 24g)
rsource1 stage1_source rfin 50
cblock1 stage1_port stage1_out 10n
rport1 stage1_port 0 50

* stage 2 from a 50 ohm source at its input to rfout, named as benches/tone_level.sp records them
vtone2 source pilot2 dc 0 sin(0 0 24g)
vpilot2 pilot2 0 dc 0 sin(0 0 24g)
rsource2 source stage2_in 50
rload rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source stage1_port stage1_source
set wr_singlescale
set wr_vecnames
set settle = 0.5e-9

* Both stages run in each transient, each at its own level in dBm available from 50 ohm, as the
* cut keeps them apart at RF.
* At the chain's 1 dB point stage 1 takes -21 to -26 dBm and stage 2 -10 to -12 dBm at 24 GHz, and
* stage 2 -8 to -9.5 dBm at 61 GHz. We put stage 2's 24 GHz levels at and below that point. Its
* curve bends sooner than a limiter's, and a pair above the point put the model's 1 dB point up to
* 1 dB high.

* 24 GHz, a reference and two levels
set band = 24
set hz = 24g
set watch_a = 24e9
set watch_b = 24e9
set stage1_level = -40
set stage2_level = -40
set step = 0
.include benches/model_level.sp
set stage1_level = -24
set stage2_level = -18
set step = 1
.include benches/model_level.sp
set stage1_level = -16
set stage2_level = -11
set step = 2
.include benches/model_level.sp

* 61 GHz, a reference and one level
set band = 61
set hz = 61g
set watch_a = 61e9
set watch_b = 61e9
set stage1_level = -40
set stage2_level = -40
set step = 0
.include benches/model_level.sp
set stage1_level = -16
set stage2_level = -8
set step = 1
.include benches/model_level.sp

* 41 GHz beside a 24 GHz pilot at -40 dBm into each stage
* The 41 GHz tone raises its own gain in stage 1, so we read its saturation from the pilot's drop.
alter @vpilot1[sin] = [ 0 6.325e-3 24g ]
alter @vpilot2[sin] = [ 0 6.325e-3 24g ]
set band = 41
set hz = 41g
set watch_a = 24e9
set watch_b = 41e9
set stage1_level = -40
set stage2_level = -40
set step = 0
.include benches/model_level.sp
set stage1_level = -14
set stage2_level = -11
set step = 1
.include benches/model_level.sp
.endc
.end
