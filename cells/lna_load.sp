* dual-band collector load
* The parallel coil, its capacitor and the device set the two band peaks. The series branch shorts
* the collector at 40 GHz, between them. Capacitor sides are solved as in lna_notch.
.subckt lna_load c vr vss parallel=120p parallel_capacitance=20f series=180p series_capacitance=90f
xparallel c vr vss coil inductance={parallel} f1=24g f2=60g
xcparallel c vr cap_cmim w={(-1.6e-10+sqrt(2.56e-20+6e-3*parallel_capacitance))/3e-3}
+ l={(-1.6e-10+sqrt(2.56e-20+6e-3*parallel_capacitance))/3e-3}
xseries c trap vss coil inductance={series} f1=40g f2=40g
xcseries trap vr cap_cmim w={(-1.6e-10+sqrt(2.56e-20+6e-3*series_capacitance))/3e-3}
+ l={(-1.6e-10+sqrt(2.56e-20+6e-3*series_capacitance))/3e-3}
.ends lna_load
