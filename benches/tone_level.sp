* one level, $settle to settle and the 1 ns after it as a record into {$level_record}.dat
* Each level starts from the operating point, and destroy keeps one record in memory at a time.
destroy all
let record_end = $settle + 1n
tran 0.25p $&record_end $settle 0.25p
linearize rfout source
wrdata {$level_record}.dat rfout source

* gains at the two watched tones, which steer the search
* The record's last sample starts the next period, so whole drops it and the sums match the
* single-bin DFT of benches/figures.py.
let whole = time lt ($settle + 1n - 0.125p)
let phase_a = 2*pi*$watch_a*time
let phase_b = 2*pi*$watch_b*time
let gain_a = 10*log10(4*(mean(whole*rfout*cos(phase_a))^2 + mean(whole*rfout*sin(phase_a))^2)/(mean(whole*source*cos(phase_a))^2 + mean(whole*source*sin(phase_a))^2))
let gain_b = 10*log10(4*(mean(whole*rfout*cos(phase_b))^2 + mean(whole*rfout*sin(phase_b))^2)/(mean(whole*source*cos(phase_b))^2 + mean(whole*source*sin(phase_b))^2))
