lna2460 notch and trap impedances in place, 0.5 to 100 GHz
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
.include benches/operating_point.sp

* Each notch current is taken in its route inductor at the core's port, so the impedance holds the
* route and whatever lies between the route and the notch.
save xdut.x1 xdut.x2 vss vss_out l.xdut.lx1#branch l.xdut.lx2#branch
+ xdut.c1_edge xdut.vr1_edge xdut.xload1.trap l.xdut.xload1.xseries.lcoil#branch
+ xdut.c2_edge xdut.vr2_edge xdut.xload2.trap l.xdut.xload2.xseries.lcoil#branch

* 0.1 GHz steps, so 40 GHz is a grid point and a notch slipped to 2 GHz is still seen
ac lin 996 0.5g 100g
let notch1 = (v(xdut.x1) - v(vss))/i(l.xdut.lx1)
let notch2 = (v(xdut.x2) - v(vss_out))/i(l.xdut.lx2)

* trap current into vr, through the trap capacitor
* We add the coil's Rp current to its inductor current and take off the current into its substrate
* capacitance at the trap node. Below a few GHz the load coil shorts c to vr, most of the coil
* current goes to the substrate, and the inductor current alone gave a false crossing near 1.4 GHz.
let trap1_current = i(l.xdut.xload1.xseries.lcoil)
+ + (v(xdut.c1_edge) - v(xdut.xload1.trap))/@r.xdut.xload1.xseries.rparallel[resistance]
+ - j(2*pi*frequency*@c.xdut.xload1.xseries.csubstrate_b[capacitance]*(v(xdut.xload1.trap) - v(vss)))
let trap2_current = i(l.xdut.xload2.xseries.lcoil)
+ + (v(xdut.c2_edge) - v(xdut.xload2.trap))/@r.xdut.xload2.xseries.rparallel[resistance]
+ - j(2*pi*frequency*@c.xdut.xload2.xseries.csubstrate_b[capacitance]*(v(xdut.xload2.trap) - v(vss_out)))
let trap1 = (v(xdut.c1_edge) - v(xdut.vr1_edge))/trap1_current
let trap2 = (v(xdut.c2_edge) - v(xdut.vr2_edge))/trap2_current
let notch1_re = real(notch1)
let notch1_im = imag(notch1)
let notch2_re = real(notch2)
let notch2_im = imag(notch2)
let trap1_re = real(trap1)
let trap1_im = imag(trap1)
let trap2_re = real(trap2)
let trap2_im = imag(trap2)
set wr_singlescale
set wr_vecnames
wrdata resonators.dat notch1_re notch1_im notch2_re notch2_im trap1_re trap1_im trap2_re trap2_im
.endc
.end
