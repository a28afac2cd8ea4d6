* lumped on-chip coil
* Rs and Rp are set so that Q is exactly q at f1 and f2, the two frequencies where the coil works.
* A notch coil has f1 = f2 = 40 GHz. Here numparam knows no pi, so 2 pi is written out.
.subckt coil a b inductance=100p f1=24g f2=60g q=15
lcoil a mid {inductance}
rseries mid b {6.283185307*inductance*f1*f2/(q*(f1+f2))}
rparallel a b {6.283185307*q*(f1+f2)*inductance}
.ends coil
