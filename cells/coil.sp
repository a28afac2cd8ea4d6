* lumped on-chip coil
* Rs and Rp set Q to within 0.1% of q at f1 and f2, the two frequencies where the coil works. A
* notch coil has f1 = f2 = 40 GHz. We write 2 pi out, since numparam knows no pi.
*
* The substrate capacitance is that of a one-turn TopMetal2 loop of the given width. Its mean side
* comes from the modified Wheeler formula (square, K1 = 2.34, K2 = 2.75, fill ratio width/side), and
* the kit's TopMetal2 area and edge capacitance to the substrate (3.233 aF/um2, 31.175 aF/um) set
* the capacitance of its four sides. Half of it sits at each end.
.subckt coil a b substrate inductance=100p f1=24g f2=60g q=15 width=6u area=3.233e-6 edge=31.175e-12
.param wheeler = {2.34*1.25663706e-6}
.param side = {(inductance + sqrt(inductance*inductance + 4*wheeler*2.75*width*inductance))/(2*wheeler)}
.param capacitance = {4*side*(area*width + 2*edge)}
lcoil a mid {inductance}
rseries mid b {6.283185307*inductance*f1*f2/(q*(f1+f2))}
rparallel a b {6.283185307*q*(f1+f2)*inductance}

* substrate pi
csubstrate_a a substrate {capacitance/2}
csubstrate_b b substrate {capacitance/2}
.ends coil
