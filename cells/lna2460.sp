* concurrent 24/60 GHz low-noise amplifier
.subckt lna2460 rfin rfout iref vcc vss
xinput rfin b1_edge e1_edge vss lna_input
xbias iref b1 b2 vss lna_bias

* stage 1
* Notch coils of 200 pH or more keep a high reactance at the cascode node in both passbands, so the
* CB base noise does not reach the collector. The loads add their own 40 GHz zeros.
xstage1 b1 e1 x1 c1 vr1 vcc vss base_ground1 filter_ground1 rail_ground1 lna_cascode1
xnotch1 x1_edge vss lna_notch inductance=221p capacitance=70f
xload1 c1_edge vr1 lna_load parallel=119p parallel_capacitance=15f series=210p series_capacitance=85f
xinterstage c1_edge b2_edge e2_edge vss lna_interstage

* stage 2
xstage2 b2 e2 x2 c2 vr2 vcc vss base_ground2 filter_ground2 rail_ground2 lna_cascode2
xnotch2 x2_edge vss lna_notch inductance=280p capacitance=52f
xload2 c2_edge vr2 lna_load parallel=152p parallel_capacitance=52f series=372p series_capacitance=78f
xoutput c2_edge rfout vss lna_output

* route inside the core, 0.5 pH/um
* Only the line from device to core edge is here. The line from the edge to each coil is part of
* that coil's inductance.
lb1 b1_edge b1 10p
le1 e1 e1_edge 5p
lx1 x1 x1_edge 10p
lc1 c1 c1_edge 10p
lb2 b2_edge b2 10p
le2 e2 e2_edge 5p
lx2 x2 x2_edge 10p
lc2 c2 c2_edge 10p

* bypass returns, 10 um loop for the CB base, 20 um for the rail caps
lbase_return1 base_ground1 vss 5p
lfilter_return1 filter_ground1 vss 10p
lrail_return1 rail_ground1 vss 10p
lbase_return2 base_ground2 vss 5p
lfilter_return2 filter_ground2 vss 10p
lrail_return2 rail_ground2 vss 10p

* estimated wire loads
cwire_b1 b1 vss 5f
cwire_e1 e1 vss 3f
cwire_x1 x1 vss 5f
cwire_c1 c1 vss 5f
cwire_b2 b2 vss 5f
cwire_e2 e2 vss 3f
cwire_x2 x2 vss 5f
cwire_c2 c2 vss 5f
.ends lna2460
