lna2460 desensitisation reading after 1.5 ns and after 100 ns, the blocker held at one level
.include cells/lna2460.sp
.include benches/networks.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vtone24 source tone61 dc 0 sin(0 0 24g)
vtone61 tone61 tone41 dc 0 sin(0 0 61g)
vtone41 tone41 0 dc 0 sin(0 0 41g)
rsource source rfin 50
rload rfout 0 50
.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source
set wr_singlescale
set wr_vecnames

* benches/study.py sets the figure, its blocker and the level that the desense bench found at the corner.
set figure = desense_by_40
set blocker = vtone41
set blocker_hz = 41g
set level = -15

* small tones of 6.32 mV EMF at -40 dBm, of which the blocker then takes one source or none
alter @vtone24[sin] = [ 0 6.325e-3 24g ]
alter @vtone61[sin] = [ 0 6.325e-3 61g ]

* reference with the blocker off, read over the desense bench's window
alter @{$blocker}[sin] = [ 0 0 $blocker_hz ]
tran 0.25p 1.5n 0.5n 0.25p
linearize rfout source
wrdata {$figure}_reference.dat rfout source

* The bias feeds settle over about 100 ns, and the whole run stays in the record.
let amplitude = sqrt(0.4*10^($level/10))
alter @{$blocker}[sin] = [ 0 $&amplitude $blocker_hz ]
destroy all
tran 0.25p 100n 0 0.25p
linearize rfout source
wrdata {$figure}_settling.dat rfout source
.endc
.end
