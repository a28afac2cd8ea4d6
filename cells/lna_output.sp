* dual-band output L-section
.subckt lna_output c rfout vss
* DC block, 335.5 fF
xcblock c a cap_cmim w=14.9u l=14.9u
xlseries a rfout vss coil inductance=162p f1=24g f2=60g

* shunt coil, also holds rfout at vss
xlshunt rfout vss vss coil inductance=260.5p f1=24g f2=60g
.ends lna_output
