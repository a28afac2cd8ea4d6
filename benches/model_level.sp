* one level of both stages of benches/model_large_signal.sp, tone at $hz
* Stage 2's record is {$prefix}stage2_{$record}.dat from benches/tone_level.sp, and stage 1's is
* {$prefix}stage1_{$record}.dat under the same column names.
let amplitude = sqrt(0.4*10^($stage1_level/10))
alter @vtone1[sin] = [ 0 $&amplitude $hz ]
let amplitude = sqrt(0.4*10^($stage2_level/10))
alter @vtone2[sin] = [ 0 $&amplitude $hz ]
set level_record = {$prefix}stage2_{$record}
.include benches/tone_level.sp
* tone_level.sp leaves its linearized plot current, so we step back to the transient
setplot previous
linearize stage1_port stage1_source
let rfout = stage1_port
let source = stage1_source
wrdata {$prefix}stage1_{$record}.dat rfout source
