* interstage match
.subckt lna_interstage c b e vss
xcblock c a cap_cmim w=9.22u l=9.22u
xlbase a b coil inductance=14p f1=24g f2=60g
xlemitter e vss coil inductance=30p f1=24g f2=60g
.ends lna_interstage
