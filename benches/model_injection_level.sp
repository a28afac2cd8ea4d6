* one record of benches/model_injection.sp at $level dBm, into {$prefix}injection_{$record}.dat, with
* stage 2's gain from the collector node to rfout at $hz left in gain_a
let amplitude = sqrt(0.4*10^($level/10))
alter @vinject[sin] = [ 0 $&amplitude $hz ]
destroy all
let record_end = $settle + 1n
tran 0.25p $&record_end $settle 0.25p
linearize rfout source xdut.c1_edge
let c1 = v(xdut.c1_edge)
wrdata {$prefix}injection_{$record}.dat rfout source c1
let source = c1
.include benches/tone_gain.sp
