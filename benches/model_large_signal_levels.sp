* levels of benches/model_large_signal.sp in one mode, into {$prefix}STAGE_RECORD.dat
* The caller sets each stage's levels in dBm, $stage1_24_low to $stage2_41.

* one reference for every band, 61 GHz on the tones and 24 GHz on the pilots, each at -40 dBm
* Tones at -40 dBm do not move each other's gain, so each band's drop is read against this record.
alter @vpilot1[sin] = [ 0 6.325e-3 24g ]
alter @vpilot2[sin] = [ 0 6.325e-3 24g ]
set hz = 61g
set watch_a = 24e9
set watch_b = 61e9
set stage1_level = -40
set stage2_level = -40
set record = reference
.include benches/model_level.sp
alter @vpilot1[sin] = [ 0 0 24g ]
alter @vpilot2[sin] = [ 0 0 24g ]

* 24 GHz, two levels
* Record names are quoted, since ngspice reads a bare 24_1 as the number 24.
set hz = 24g
set watch_a = 24e9
set watch_b = 24e9
set stage1_level = $stage1_24_low
set stage2_level = $stage2_24_low
set record = "24_1"
.include benches/model_level.sp
set stage1_level = $stage1_24_high
set stage2_level = $stage2_24_high
set record = "24_2"
.include benches/model_level.sp

* 61 GHz, one level
set hz = 61g
set watch_a = 61e9
set watch_b = 61e9
set stage1_level = $stage1_61
set stage2_level = $stage2_61
set record = "61_1"
.include benches/model_level.sp

* 41 GHz beside a 24 GHz pilot at -40 dBm into each stage
* The 41 GHz tone raises its own gain in stage 1, so we read its saturation from the pilot's drop.
alter @vpilot1[sin] = [ 0 6.325e-3 24g ]
alter @vpilot2[sin] = [ 0 6.325e-3 24g ]
set hz = 41g
set watch_a = 24e9
set watch_b = 41e9
set stage1_level = $stage1_41
set stage2_level = $stage2_41
set record = "41_1"
.include benches/model_level.sp
alter @vpilot1[sin] = [ 0 0 24g ]
alter @vpilot2[sin] = [ 0 0 24g ]
alter @vtone1[sin] = [ 0 0 24g ]
alter @vtone2[sin] = [ 0 0 24g ]
