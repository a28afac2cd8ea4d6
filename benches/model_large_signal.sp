lna2460 model large-signal blocks at full and low power, each stage of the cut chain driven by one tone at a time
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

* full power
set prefix = ""
set stage1_24_low = -24
set stage2_24_low = -18
set stage1_24_high = -16
set stage2_24_high = -11
set stage1_61 = -16
set stage2_61 = -8
set stage1_41 = -14
set stage2_41 = -11
.include benches/model_large_signal_levels.sp

* low power
* At tt the chain's 1 dB point moves up to -8 dBm at 24 GHz and -9.4 dBm at 61 GHz, with stage 2
* then taking about -1 and -3 dBm, so stage 2's levels sit at and below those. Stage 1 at 41 GHz,
* and at 61 GHz above -5 dBm, raises the watched gain instead, and benches/model.py reads a rise as
* the least drop that it resolves.
alter vlow_power dc = 1.2
set prefix = low_power_
set stage1_24_low = -12
set stage2_24_low = -8
set stage1_24_high = -4
set stage2_24_high = -1
set stage1_61 = -10
set stage2_61 = -3
set stage1_41 = -3
set stage2_41 = 0
.include benches/model_large_signal_levels.sp
.endc
.end
