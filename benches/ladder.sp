* $swept from -40 to -4 dBm in 2 dB steps, each record {$record}_STEP.dat
set step = 1
foreach level -40 -38 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4
  let amplitude = sqrt(0.4*10^($level/10))
  alter @{$swept}[sin] = [ 0 $&amplitude $swept_hz ]
  set level_record = {$record}_{$step}
  .include benches/tone_level.sp
  let step = $step + 1
  set step = "$&step"
end
alter @{$swept}[sin] = [ 0 0 $swept_hz ]
