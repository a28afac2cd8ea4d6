* interstage match from c1 to the stage 2 base
.subckt lna_interstage c b e vss
* DC block, 60 fF
* Its reactance detunes the 24 GHz match a little, so stage 2's base sees 1.2 dB less drive there.
* Stage 2's input sets compression at 24 GHz, and 72.5 fF left it 6 dB below the 60 GHz band.
* Less than 60 fF takes S21 at 23.5 GHz under 9.5 dB with slow HBTs and fast passives at 85 C.
xcblock c a cap_cmim w=6.27u l=6.27u

* series base coil
* It includes the 121 um line outside the core from the c1 pad to the b2 pad, which layout/core.py
* prints, so it may not go below 60.5 pH.
xlbase a b vss coil inductance=63.5p f1=24g f2=60g

* stage 2 emitter coil
xlemitter e vss vss coil inductance=38p f1=24g f2=60g
.ends lna_interstage
