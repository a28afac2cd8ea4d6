* dual-band output L-section
.subckt lna_output c rfout vss
xcblock c a cap_cmim w=10u l=10u
xlseries a rfout coil inductance=172p f1=24g f2=60g
* holds rfout at vss
xlshunt rfout vss coil inductance=636p f1=24g f2=60g
.ends lna_output
