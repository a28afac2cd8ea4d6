* records of benches/model_large_signal.sp in one mode, into {$prefix}chain_RECORD.dat
* The caller sets $start_24 and $start_61, where each ladder starts, and $level_41, in dBm.

* one reference for every band, 61 GHz on the tone and 24 GHz on the pilot, each at -40 dBm
* Tones at -40 dBm do not move each other's gain, so each band's drop is read against this record.
alter @vpilot[sin] = [ 0 6.325e-3 24g ]
set hz = 61g
set watch_a = 24e9
set watch_b = 61e9
set level = -40
set record = reference
.include benches/model_level.sp
set chain_reference_24 = $chain_gain_a
set stage1_reference_24 = $stage1_gain_a
set chain_reference_61 = $chain_gain_b
set stage1_reference_61 = $stage1_gain_b
alter @vpilot[sin] = [ 0 0 24g ]

* ladders
set hz = 24e9
set label = 24
set start = $start_24
set chain_reference = $chain_reference_24
set stage1_reference = $stage1_reference_24
.include benches/model_ladder.sp

set hz = 61e9
set label = 61
set start = $start_61
set chain_reference = $chain_reference_61
set stage1_reference = $stage1_reference_61
.include benches/model_ladder.sp

* 41 GHz beside a 24 GHz pilot at -40 dBm
* The 41 GHz tone raises its own gain in stage 1, so we read its saturation from the pilot's drop.
alter @vpilot[sin] = [ 0 6.325e-3 24g ]
set hz = 41g
set watch_a = 24e9
set watch_b = 41e9
set level = $level_41
set record = "41"
.include benches/model_level.sp
alter @vpilot[sin] = [ 0 0 24g ]
alter @vtone[sin] = [ 0 0 24g ]
