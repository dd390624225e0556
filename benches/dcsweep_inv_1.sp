dcsweep_inv_1: dls_inv_1 transfer curve swept up from 0 and down from VDD

* Each sweep follows one branch of the hysteresis up to its fold, where the output
* jumps to the other branch. The sweeps need ngspice's continuation from one point
* to the next, so benches/second.py runs this deck outside signoff, whose
* ngbehavior=hsa solves each point afresh. With the default itl2 of 50 the ss
* down-sweep jumps early with no fold before it, so itl2 is raised. The default
* SPARSE solver still loses the low branch of the extracted cell's ss down-sweep
* at 0.21 V, far above its fold, and KLU keeps it.
.options itl2=10000 klu
.param sweep_step=0.5m
.csparam supply={vdd} sweep_step={sweep_step}
vpwr vpwr 0 {vdd}
vsweep a 0 0
xdut a 0 0 vpwr vpwr y dls_inv_1

.control
set num_threads=1
set wr_singlescale
dc vsweep 0 $&supply $&sweep_step
wrdata sweep_up.txt v(y) i(vpwr)
let down_step = -sweep_step
dc vsweep $&supply 0 $&down_step
wrdata sweep_down.txt v(y) i(vpwr)
.endc
.end
