* concurrent 24/60 GHz low-noise amplifier
.subckt lna2460 rfin rfout iref en lp vcc vss vss_out
xcore iref en lp vcc vss
+ b1 e1 x1 c1 vr1 cb_base1 base_ground1_a base_ground1_b base_ground1_c base_ground1_d
+ filter_ground1_a filter_ground1_b rail_ground1_a rail_ground1_b
+ b2 e2 x2 c2 vr2 cb_base2 base_ground2_a base_ground2_b base_ground2_c base_ground2_d
+ filter_ground2_a filter_ground2_b rail_ground2_a rail_ground2_b
+ lna_core
xinput rfin b1_edge e1_edge vss lna_input

* stage 1 networks
* Notch coils of 200 pH or more keep a high reactance at the cascode node in both passbands, so the
* CB base noise does not reach the collector. Notch 1 is series-resonant near 42 GHz and the load 1
* trap near 40 GHz. Stage 2 staggers them, its notch near 47 GHz and its trap near 32 GHz, which
* widens the stop band against the capacitor corners.
xnotch1 x1_edge vss lna_notch inductance=268.5p capacitance=32f
xload1 c1_edge vr1_edge vss lna_load parallel=119p parallel_capacitance=9.5f series=158p series_capacitance=89f
xinterstage c1_edge b2_edge e2_edge vss_out lna_interstage

* stage 2 networks, on vss_out
* Their coils' substrate pi returns to vss_out as well. On vss, the output shunt coil's pi alone
* coupled rfout into the input side's pin enough to take mu below 1 with 10 pH in each pin.
xnotch2 x2_edge vss_out lna_notch inductance=203p capacitance=38f
xload2 c2_edge vr2_edge vss_out lna_load parallel=133p parallel_capacitance=58f series=175p series_capacitance=133.5f
xoutput c2_edge rfout vss_out lna_output

* route inside the core, 0.5 pH/um of the length that layout/core.py prints, and its resistance
* at the kit's typical metal and via values as the same script prints it
* Only the line from device to core edge is here. The line from the edge to each coil is part of
* that coil's inductance.
lb1 b1_edge b1_route 11.2p
rb1 b1_route b1 0.714
le1 e1 e1_route 11.1p
re1 e1_route e1_edge 0.415
lx1 x1 x1_route 18.1p
rx1 x1_route x1_edge 0.591
lc1 c1 c1_route 23.9p
rc1 c1_route c1_edge 0.679
lvr1 vr1 vr1_route 3p
rvr1 vr1_route vr1_edge 0.648
lb2 b2_edge b2_route 11.2p
rb2 b2_route b2 0.714
le2 e2 e2_route 11.1p
re2 e2_route e2_edge 0.415
lx2 x2 x2_route 18.1p
rx2 x2_route x2_edge 0.591
lc2 c2 c2_route 23.9p
rc2 c2_route c2_edge 0.679
lvr2 vr2 vr2_route 3p
rvr2 vr2_route vr2_edge 0.648

* bypass returns, each loop the plate's side and its tab, as drawn
lbase_return1_a base_ground1_a vss 10.9p
lbase_return1_b base_ground1_b vss 10.9p
lbase_return1_c base_ground1_c vss 10.9p
lbase_return1_d base_ground1_d vss 10.9p
lfilter_return1_a filter_ground1_a vss 17.6p
lfilter_return1_b filter_ground1_b vss 17.6p
lrail_return1_a rail_ground1_a vss 17.6p
lrail_return1_b rail_ground1_b vss 17.6p
lbase_return2_a base_ground2_a vss_out 10.9p
lbase_return2_b base_ground2_b vss_out 10.9p
lbase_return2_c base_ground2_c vss_out 10.9p
lbase_return2_d base_ground2_d vss_out 10.9p
lfilter_return2_a filter_ground2_a vss_out 17.6p
lfilter_return2_b filter_ground2_b vss_out 17.6p
lrail_return2_a rail_ground2_a vss_out 17.6p
lrail_return2_b rail_ground2_b vss_out 17.6p
.ends lna2460
