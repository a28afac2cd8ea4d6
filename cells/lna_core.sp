* drawn core, both cascodes and their bias
* Every net that a bench drives or probes is a port, since a probe does not reach into the
* extracted netlist.
.subckt lna_core iref en lp vcc vss
+ b1 e1 x1 c1 vr1 cb_base1 base_ground1_a base_ground1_b base_ground1_c base_ground1_d
+ filter_ground1_a filter_ground1_b rail_ground1_a rail_ground1_b
+ b2 e2 x2 c2 vr2 cb_base2 base_ground2_a base_ground2_b base_ground2_c base_ground2_d
+ filter_ground2_a filter_ground2_b rail_ground2_a rail_ground2_b
xbias iref feed1 feed2 en lp vcc vss lna_bias
xstage1 b1 feed1 e1 x1 c1 vr1 cb_base1 vcc vss base_ground1_a base_ground1_b
+ base_ground1_c base_ground1_d filter_ground1_a filter_ground1_b rail_ground1_a rail_ground1_b lna_cascode1
xstage2 b2 feed2 e2 x2 c2 vr2 cb_base2 vcc vss base_ground2_a base_ground2_b
+ base_ground2_c base_ground2_d filter_ground2_a filter_ground2_b rail_ground2_a rail_ground2_b lna_cascode2
.ends lna_core
