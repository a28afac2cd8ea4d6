* one record of benches/model_large_signal.sp, the tone at $hz and $level dBm, into
* {$prefix}chain_{$record}.dat
* The chain's gains at the watched tones are left in chain_gain_a and chain_gain_b, and stage 1's, to
* the collector node, in stage1_gain_a and stage1_gain_b.
let amplitude = sqrt(0.4*10^($level/10))
alter @vtone[sin] = [ 0 $&amplitude $hz ]
destroy all
let record_end = $settle + 1n
tran 0.25p $&record_end $settle 0.25p
linearize rfout source xdut.c1_edge
let c1 = v(xdut.c1_edge)
wrdata {$prefix}chain_{$record}.dat rfout source c1
.include benches/tone_gain.sp
set chain_gain_a = "$&gain_a"
set chain_gain_b = "$&gain_b"
let rfout = c1
.include benches/tone_gain.sp
set stage1_gain_a = "$&gain_a"
set stage1_gain_b = "$&gain_b"
