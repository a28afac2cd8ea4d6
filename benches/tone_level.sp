* one level, $settle to settle and the 1 ns after it as a record into {$level_record}.dat
* Each level starts from the operating point, and destroy keeps one record in memory at a time.
destroy all
let record_end = $settle + 1n
tran 0.25p $&record_end $settle 0.25p
linearize rfout source
wrdata {$level_record}.dat rfout source

* gains at the two watched tones, which steer the search
.include benches/tone_gain.sp
