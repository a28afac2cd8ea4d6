* interstage match
.subckt lna_interstage c b e vss
xcblock c a cap_cmim w=12.4u l=12.4u
xlbase a b coil inductance=16p f1=24g f2=60g
xlemitter e vss coil inductance=10p f1=24g f2=60g
.ends lna_interstage
