* level of $swept that cuts the gain at $watch_a or $watch_b by 1 dB
* The reference record has $swept at $reference_amplitude, and eight halvings of the 40 dB from -40
* to 0 dBm leave a bracket of 0.16 dB for benches/figures.py to interpolate in.
alter @{$swept}[sin] = [ 0 $reference_amplitude $swept_hz ]
set level_record = {$record}_0
.include benches/tone_level.sp
set reference_a = "$&gain_a"
set reference_b = "$&gain_b"

set low = -40
set high = 0
set step = 1
repeat 8
  let level = ($low + $high)/2
  * 8 R P in V squared, 50 ohm and P in W
  let amplitude = sqrt(0.4*10^(level/10))
  set level = "$&level"
  alter @{$swept}[sin] = [ 0 $&amplitude $swept_hz ]
  set level_record = {$record}_{$step}
  .include benches/tone_level.sp
  let drop_a = $reference_a - gain_a
  let drop_b = $reference_b - gain_b
  if drop_a ge 1 or drop_b ge 1
    set high = $level
  else
    set low = $level
  end
  let step = $step + 1
  set step = "$&step"
end
alter @{$swept}[sin] = [ 0 0 $swept_hz ]
