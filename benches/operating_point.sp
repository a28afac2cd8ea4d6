* stage currents from the load coils, CE headroom
* These print from the operating point, so a wrong bias shows in every bench.
let ic1_ma = -1000*i(l.xdut.xload1.xparallel.lcoil)
let ic2_ma = -1000*i(l.xdut.xload2.xparallel.lcoil)
let vce1_v = v(xdut.x1) - v(xdut.e1)
let vce2_v = v(xdut.x2) - v(xdut.e2)
print ic1_ma ic2_ma vce1_v vce2_v
