lna2460 third-order intermodulation inside the bands, the pairs 23.9/24.1 and 59.9/60.1 GHz
.include cells/lna2460.sp
.include benches/networks.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vlower source upper dc 0 sin(0 0 23.9g)
vupper upper 0 dc 0 sin(0 0 24.1g)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source
set wr_singlescale
set wr_vecnames
* The settling is the intermodulation bench's. The tones sit on a 0.1 GHz grid, so each record holds
* 10 ns, a whole number of periods of every tone and product.
set settle = 1e-9
set record_end = 11e-9

* The 24 GHz pair runs 4 dB below the intermodulation bench's levels. One of its products rose 3.6 to
* 4.1 dB a dB from -40 to -36 dBm at the slow corners and ff_cold, and both 3.0 to 3.4 from -44 to -40.
set step = 1
foreach level -44 -40
  destroy all
  let amplitude = sqrt(0.4*10^($level/10))
  alter @vlower[sin] = [ 0 $&amplitude 23.9g ]
  alter @vupper[sin] = [ 0 $&amplitude 24.1g ]
  tran 0.25p $record_end $settle 0.25p
  linearize rfout source
  wrdata intermodulation_in_band_24_{$step}.dat rfout source
  set step = 2
end

* the intermodulation bench's levels
set step = 1
foreach level -32 -28
  destroy all
  let amplitude = sqrt(0.4*10^($level/10))
  alter @vlower[sin] = [ 0 $&amplitude 59.9g ]
  alter @vupper[sin] = [ 0 $&amplitude 60.1g ]
  tran 0.25p $record_end $settle 0.25p
  linearize rfout source
  wrdata intermodulation_in_band_60_{$step}.dat rfout source
  set step = 2
end
.endc
.end
