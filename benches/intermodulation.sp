lna2460 third-order intermodulation, the pairs 24/25 and 60/61 GHz
.include cells/lna2460.sp
.include benches/networks.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vlower source upper dc 0 sin(0 0 24g)
vupper upper 0 dc 0 sin(0 0 25g)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source
set wr_singlescale
set wr_vecnames
* After 0.5 ns the 24 GHz tanks still ring 63 dB below the tone in the bins next to it, within 10 dB
* of the products at -40 dBm, so these records settle for 1 ns. After 1 ns the ring is 84 dB down.
set settle = 1e-9

* two levels a pair, for the intercept and the slopes
* The lower level of each pair is more than 10 dB below its band's compression point at every corner.
* The 60 GHz pair starts 8 dB higher, as its products at -40 dBm sit near the solver's noise.
set watch_a = 24e9
set watch_b = 25e9
set step = 1
foreach level -40 -36
  let amplitude = sqrt(0.4*10^($level/10))
  alter @vlower[sin] = [ 0 $&amplitude 24g ]
  alter @vupper[sin] = [ 0 $&amplitude 25g ]
  set level_record = intermodulation_24_{$step}
  .include benches/tone_level.sp
  set step = 2
end

set watch_a = 60e9
set watch_b = 61e9
set step = 1
foreach level -32 -28
  let amplitude = sqrt(0.4*10^($level/10))
  alter @vlower[sin] = [ 0 $&amplitude 60g ]
  alter @vupper[sin] = [ 0 $&amplitude 61g ]
  set level_record = intermodulation_60_{$step}
  .include benches/tone_level.sp
  set step = 2
end
.endc
.end
