* first cascode stage
.subckt lna_cascode1 b e x c vr vcc vss base_ground filter_ground rail_ground
* Nx = 10 gives 0.35 mA an emitter, near the noise optimum
xce x b e vss npn13G2 Nx=10
xcb c base x vss npn13G2 Nx=10

* CB base feed, 500 ohm into 2 pF
* The bypass ground plate is a pin of its own, so the top level can add its return inductance.
xrbase vcc base vss rppd w=1u l=1.68u
xcbase base base_ground cap_cmim w=36.5u l=36.5u

* load rail filter, two sections of 40 ohm and 3 pF, 280 mV of drop
* Ripple on vr reaches the collector almost whole, since the collector is a current source. The
* return inductance holds each cap near 3 ohm at 60 GHz, so one section is not enough.
xrfilter vcc filter vss rppd w=5u l=0.5u
xcfilter filter filter_ground cap_cmim w=44.7u l=44.7u
xrrail filter vr vss rppd w=5u l=0.5u
xcrail vr rail_ground cap_cmim w=44.7u l=44.7u
.ends lna_cascode1
