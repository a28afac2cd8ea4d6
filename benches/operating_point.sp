* stage currents from the load coils, CE and CB headroom
* These print from the operating point, so a wrong bias shows in every bench.
let ic1_ma = -1000*i(l.xdut.xload1.xparallel.lcoil)
let ic2_ma = -1000*i(l.xdut.xload2.xparallel.lcoil)
let iref_ma = 1000*i(vreference)
* mirror ratio 10, or 5 with lp high
let mirror_ratio = 10 - 5*(v(lp) gt 0.6)
let ic1_ratio = ic1_ma/(mirror_ratio*iref_ma)
let ic2_ratio = ic2_ma/(mirror_ratio*iref_ma)
let vce1_v = v(xdut.x1) - v(xdut.e1)
let vce2_v = v(xdut.x2) - v(xdut.e2)
print ic1_ma ic2_ma iref_ma ic1_ratio ic2_ratio vce1_v vce2_v
let vce_cb1_v = v(xdut.c1) - v(xdut.x1)
let vce_cb2_v = v(xdut.c2) - v(xdut.x2)
print vce_cb1_v vce_cb2_v
