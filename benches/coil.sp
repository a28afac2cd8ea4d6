lna2460 coil model, Q where each coil works
.include cells/coil.sp
* The substrate pi is set to zero here, so Q is that of the loss model alone.
idual 0 dual dc 0 ac 1
xdual dual 0 0 coil inductance=200p f1=24g f2=60g area=0 edge=0
inotch 0 notch dc 0 ac 1
xnotch notch 0 0 coil inductance=50p f1=40g f2=40g area=0 edge=0

.control
set num_threads=1
ac lin 37 24g 60g
let q_dual = imag(v(dual))/real(v(dual))
let q_notch = imag(v(notch))/real(v(notch))
meas ac q_dual_24 find q_dual at=24g
meas ac q_dual_40 find q_dual at=40g
meas ac q_dual_60 find q_dual at=60g
meas ac q_notch_24 find q_notch at=24g
meas ac q_notch_40 find q_notch at=40g
meas ac q_notch_60 find q_notch at=60g
.endc
.end
