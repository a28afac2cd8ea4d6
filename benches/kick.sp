lna2460 ringing after a current kick at both cascode nodes, no RF
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
rsource rfin 0 50
rload rfout 0 50

* 2 ps of 1 mA into each cascode node, stage 2 a little later
* A loop inside the core is excited here even when no 50 ohm port reaches it.
ikick1 0 xdut.x1 dc 0 pulse(0 1m 10p 1p 1p 2p)
ikick2 0 xdut.x2 dc 0 pulse(0 1m 13p 1p 1p 2p)

.control
set num_threads=1
op
.include benches/operating_point.sp

* The run stops unless each cascode node sits above 0.3 V. A source on a net that is not in the
* netlist makes a node of its own, which would read near zero.
let kick_node1_v = v(xdut.x1)
let kick_node2_v = v(xdut.x2)
print kick_node1_v kick_node2_v
if kick_node1_v < 0.3 or kick_node2_v < 0.3
  echo "kick: a cascode node is not biased, check the lna_core ports"
  quit 1
end

* fixed step, so a 200 GHz loop is resolved
tran 0.25p 1n 0 0.25p
linearize v(rfout)
let rfout = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata kick.dat rfout
.endc
.end
