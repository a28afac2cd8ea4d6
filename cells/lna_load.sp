* dual-band collector load
* Lp, its parallel capacitance and the device form the two band peaks. The series branch shorts
* the collector at 40 GHz, between them.
.subckt lna_load c vr parallel=120p parallel_side=5u series=177p series_side=7.5u
xparallel c vr coil inductance={parallel} f1=24g f2=60g
xcparallel c vr cap_cmim w={parallel_side} l={parallel_side}
xseries c trap coil inductance={series} f1=40g f2=40g
xcseries trap vr cap_cmim w={series_side} l={series_side}
.ends lna_load
