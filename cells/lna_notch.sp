* 40 GHz shunt notch at the cascode node
* The capacitor also blocks DC. Its side is solved from the kit's area and edge capacitance, so
* capacitance is the typical value.
.subckt lna_notch x vss inductance=200p capacitance=80f
xcoil x middle vss coil inductance={inductance} f1=40g f2=40g
xcap middle vss cap_cmim w={(-1.6e-10+sqrt(2.56e-20+6e-3*capacitance))/3e-3}
+ l={(-1.6e-10+sqrt(2.56e-20+6e-3*capacitance))/3e-3}
.ends lna_notch
