lna2460 compression reading after 1.5 ns and after 100 ns, one 24 GHz tone
.include cells/lna2460.sp
.include benches/networks.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vtone source 0 dc 0 sin(0 0 24g)
rsource source rfin 50
rload rfout 0 50
.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source l.xdut.xload1.xparallel.lcoil#branch l.xdut.xload2.xparallel.lcoil#branch
set wr_singlescale
set wr_vecnames

* small-signal reference, as in the compression bench
alter @vtone[sin] = [ 0 6.325e-3 24g ]
tran 0.25p 1.5n 0.5n 0.25p
linearize rfout source
wrdata settling_reference.dat rfout source

* The bias feeds settle over about 100 ns, and the whole run stays in the record.
* benches/study.py sets the level to the compression bench's ip1db_24 at the corner.
destroy all
let level = -22
let amplitude = sqrt(0.4*10^(level/10))
alter @vtone[sin] = [ 0 $&amplitude 24g ]
tran 0.25p 100n 0 0.25p
linearize rfout source l.xdut.xload1.xparallel.lcoil#branch l.xdut.xload2.xparallel.lcoil#branch
let ic1 = -i(l.xdut.xload1.xparallel.lcoil)
let ic2 = -i(l.xdut.xload2.xparallel.lcoil)
wrdata settling.dat rfout source ic1 ic2
.endc
.end
