lna2460 model blocks at full and low power, the chain cut at the stage 1 collector node
* benches/model.py puts the kit header, the cells and the cut top level lna2460_cut ahead of this.
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out stage1_out stage2_in lna2460_cut

* four 50 ohm ports, stage 1 from rfin to stage1_port, stage 2 from stage2_in to rfout
* Only the two source resistors make noise, each at 290 K, so each noise run sees its own source.
vport1 port1 0 dc 0 ac 0
rport1 port1 rfin 50
vport2 port2 0 dc 0 ac 0
rport2 port2 stage1_port 50 noisy=0
vport3 port3 0 dc 0 ac 0
rport3 port3 stage2_in 50
vport4 port4 0 dc 0 ac 0
rport4 port4 rfout 50 noisy=0

* bias tee for the collector port
* The collector node sits near vcc, so port 2 reaches it through 10 nF, 8 mOhm at 2 GHz.
cblock2 stage1_port stage1_out 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* full power
op
.include benches/operating_point.sp
set prefix = ""
.include benches/model_block_runs.sp

* low power, the same runs with lp high
alter vlow_power dc = 1.2
op
let ic1_lp_ma = -1000*i(l.xdut.xload1.xparallel.lcoil)
let ic2_lp_ma = -1000*i(l.xdut.xload2.xparallel.lcoil)
print ic1_lp_ma ic2_lp_ma
set prefix = low_power_
.include benches/model_block_runs.sp
.endc
.end
