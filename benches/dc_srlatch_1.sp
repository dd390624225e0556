dc_srlatch_1: dls_srlatch_1 thresholds, output levels, ON and OFF currents and power-up

* With RESET_B low, Q_N is held high and Q = !SET_B, so SET_B is swept against Q.
* With SET_B low, Q is held high and Q_N = !RESET_B, so RESET_B is swept against Q_N.
* Each sweep crosses the both-low state on purpose, since that is the only state in which
* either input alone switches an output. The run starts from zero (uic) and an explicit
* reset or set edge puts each latch in a known state before its sweep, because the
* operating point can land between the two states. Halving the ramp rate must move no
* threshold by more than 2 mV.
.param lead=20 edge=0.1 settle=400 ramp=1600 max_step=0.5
.param t_pulse={lead} t_down={lead+edge+settle} t_low={t_down+ramp} t_up={t_low+settle} t_high={t_up+ramp}
.param t_release={t_high+settle} t_end={t_release+edge+settle}
.csparam supply={vdd} max_step={max_step} t_pulse={t_pulse} t_down={t_down} t_low={t_low} t_up={t_up}
.csparam t_high={t_high} t_release={t_release} t_end={t_end}

* power-up: VPWR, VPB and both inputs ramped together, Q and Q_N read 10 s later
* The SET_B half's wider pull-downs, not rounding, decide the state. On the schematic the
* latch powers up with Q low at both corners with a maximum step of 0.01 s or 0.001 s,
* split by 99.41% of VDD at tt and 94.98% at ss with either step.
.param pu_ramp=1 pu_wait=10 pu_step=0.01
.csparam pu_step={pu_step} pu_read={pu_ramp+pu_wait}
vpwr_pu vpwr_pu 0 pwl(0 0 {pu_ramp} {vdd})
xpu vpwr_pu vpwr_pu 0 0 vpwr_pu vpwr_pu q_pu qn_pu dls_srlatch_1

* SET_B against Q: held high, reset edge on RESET_B, sweep down and up, RESET_B released
vset_b_s set_b_s 0 pwl(0 {vdd} {t_down} {vdd} {t_low} 0 {t_up} 0 {t_high} {vdd})
vreset_b_s reset_b_s 0 pwl(0 {vdd} {t_pulse} {vdd} {t_pulse+edge} 0 {t_release} 0 {t_release+edge} {vdd})
vpwr_s vpwr_s 0 {vdd}
xs set_b_s reset_b_s 0 0 vpwr_s vpwr_s q_s qn_s dls_srlatch_1

* RESET_B against Q_N, the mirror: set edge on SET_B
vreset_b_r reset_b_r 0 pwl(0 {vdd} {t_down} {vdd} {t_low} 0 {t_up} 0 {t_high} {vdd})
vset_b_r set_b_r 0 pwl(0 {vdd} {t_pulse} {vdd} {t_pulse+edge} 0 {t_release} 0 {t_release+edge} {vdd})
vpwr_r vpwr_r 0 {vdd}
xr set_b_r reset_b_r 0 0 vpwr_r vpwr_r q_r qn_r dls_srlatch_1

* Output held at VDD/2, one path at a time. The other output is held by the other input,
* or by a source where it is the gate of the path.
vhigh high 0 {vdd}
vpwr_up_s vpwr_up_s 0 {vdd}
vq_up_s q_up_s 0 {vdd/2}
xup_s 0 0 0 0 vpwr_up_s vpwr_up_s q_up_s qn_up_s dls_srlatch_1
vpwr_up_qn vpwr_up_qn 0 {vdd}
vq_up_qn q_up_qn 0 {vdd/2}
vqn_up_qn qn_up_qn 0 0
xup_qn high high 0 0 vpwr_up_qn vpwr_up_qn q_up_qn qn_up_qn dls_srlatch_1
vpwr_down_q vpwr_down_q 0 {vdd}
vq_down_q q_down_q 0 {vdd/2}
xdown_q high 0 0 0 vpwr_down_q vpwr_down_q q_down_q qn_down_q dls_srlatch_1
vpwr_up_r vpwr_up_r 0 {vdd}
vqn_up_r qn_up_r 0 {vdd/2}
xup_r 0 0 0 0 vpwr_up_r vpwr_up_r q_up_r qn_up_r dls_srlatch_1
vpwr_up_q vpwr_up_q 0 {vdd}
vqn_up_q qn_up_q 0 {vdd/2}
vq_up_q q_up_q 0 0
xup_q high high 0 0 vpwr_up_q vpwr_up_q q_up_q qn_up_q dls_srlatch_1
vpwr_down_qn vpwr_down_qn 0 {vdd}
vqn_down_qn qn_down_qn 0 {vdd/2}
xdown_qn 0 high 0 0 vpwr_down_qn vpwr_down_qn q_down_qn qn_down_qn dls_srlatch_1

.control
set num_threads=1

* power-up, on its own finer step
tran $&pu_step $&pu_read 0 $&pu_step uic
meas tran q_pu_end find v(q_pu) at=$&pu_read
meas tran qn_pu_end find v(qn_pu) at=$&pu_read
let powerup_split_pct = 100*abs(q_pu_end - qn_pu_end)/supply
let powerup_q_pct = 100*q_pu_end/supply
print powerup_split_pct powerup_q_pct

tran $&max_step $&t_end 0 $&max_step uic

* thresholds of each input
let half = supply/2
meas tran vl_s find v(set_b_s) when v(q_s)=$&half rise=1 from=$&t_down to=$&t_low
meas tran vh_s find v(set_b_s) when v(q_s)=$&half fall=1 from=$&t_up to=$&t_high
meas tran vl_r find v(reset_b_r) when v(qn_r)=$&half rise=1 from=$&t_down to=$&t_low
meas tran vh_r find v(reset_b_r) when v(qn_r)=$&half fall=1 from=$&t_up to=$&t_high

* levels and supply current after each hold: reset (or set), both low, reset again, held
meas tran q_s_1 find v(q_s) at=$&t_down
meas tran q_s_2 find v(q_s) at=$&t_up
meas tran q_s_3 find v(q_s) at=$&t_release
meas tran q_s_4 find v(q_s) at=$&t_end
meas tran qn_s_1 find v(qn_s) at=$&t_down
meas tran qn_s_2 find v(qn_s) at=$&t_up
meas tran qn_s_3 find v(qn_s) at=$&t_release
meas tran qn_s_4 find v(qn_s) at=$&t_end
meas tran q_r_1 find v(q_r) at=$&t_down
meas tran q_r_2 find v(q_r) at=$&t_up
meas tran q_r_3 find v(q_r) at=$&t_release
meas tran q_r_4 find v(q_r) at=$&t_end
meas tran qn_r_1 find v(qn_r) at=$&t_down
meas tran qn_r_2 find v(qn_r) at=$&t_up
meas tran qn_r_3 find v(qn_r) at=$&t_release
meas tran qn_r_4 find v(qn_r) at=$&t_end
meas tran i_s_1 find i(vpwr_s) at=$&t_down
meas tran i_s_2 find i(vpwr_s) at=$&t_up
meas tran i_s_3 find i(vpwr_s) at=$&t_release
meas tran i_s_4 find i(vpwr_s) at=$&t_end
meas tran i_r_1 find i(vpwr_r) at=$&t_down
meas tran i_r_2 find i(vpwr_r) at=$&t_up
meas tran i_r_3 find i(vpwr_r) at=$&t_release
meas tran i_r_4 find i(vpwr_r) at=$&t_end

* current into each output at VDD/2
meas tran i_up_s find i(vq_up_s) at=$&t_end
meas tran i_up_qn find i(vq_up_qn) at=$&t_end
meas tran i_down_q find i(vq_down_q) at=$&t_end
meas tran i_up_r find i(vqn_up_r) at=$&t_end
meas tran i_up_q find i(vqn_up_q) at=$&t_end
meas tran i_down_qn find i(vqn_down_qn) at=$&t_end

* Min and max are written without if, so that a failed measure leaves the figure unset.
let vh_max = (vh_s + vh_r + abs(vh_s - vh_r))/2
let vl_min = (vl_s + vl_r - abs(vl_s - vl_r))/2
let window_s = vh_s - vl_s
let window_r = vh_r - vl_r
let window_min = (window_s + window_r - abs(window_s - window_r))/2

* highest low and lowest high output over every state that the two latches pass through
let low_s = (q_s_1 + q_s_3 + abs(q_s_1 - q_s_3))/2
let low_s = (low_s + q_s_4 + abs(low_s - q_s_4))/2
let low_r = (qn_r_1 + qn_r_3 + abs(qn_r_1 - qn_r_3))/2
let low_r = (low_r + qn_r_4 + abs(low_r - qn_r_4))/2
let vol_max = (low_s + low_r + abs(low_s - low_r))/2
let high_q = (q_r_1 + q_r_2 - abs(q_r_1 - q_r_2))/2
let high_q = (high_q + q_r_3 - abs(high_q - q_r_3))/2
let high_q = (high_q + q_r_4 - abs(high_q - q_r_4))/2
let high_q = (high_q + q_s_2 - abs(high_q - q_s_2))/2
let high_qn = (qn_s_1 + qn_s_2 - abs(qn_s_1 - qn_s_2))/2
let high_qn = (high_qn + qn_s_3 - abs(high_qn - qn_s_3))/2
let high_qn = (high_qn + qn_s_4 - abs(high_qn - qn_s_4))/2
let high_qn = (high_qn + qn_r_2 - abs(high_qn - qn_r_2))/2
let voh_min = (high_q + high_qn - abs(high_q - high_qn))/2

let vdls_h_mv = 1e3*vh_max
let vdls_l_mv = 1e3*vl_min
let window_mv = 1e3*window_min
let vdls_h_margin_mv = 1e3*(supply - vh_max)
let voh_pct = 100*voh_min/supply
let vol_pct = 100*vol_max/supply
let nm_low_mv = 1e3*(vl_min - vol_max)
let nm_high_mv = 1e3*(voh_min - vh_max)

let up_s_fa = 1e15*i_up_s
let up_qn_fa = 1e15*i_up_qn
let down_q_fa = -1e15*i_down_q
let up_r_fa = 1e15*i_up_r
let up_q_fa = 1e15*i_up_q
let down_qn_fa = -1e15*i_down_qn
let weak_q = (up_s_fa + up_qn_fa - abs(up_s_fa - up_qn_fa))/2
let weak_q = (weak_q + down_q_fa - abs(weak_q - down_q_fa))/2
let weak_qn = (up_r_fa + up_q_fa - abs(up_r_fa - up_q_fa))/2
let weak_qn = (weak_qn + down_qn_fa - abs(weak_qn - down_qn_fa))/2
let ion_fa = (weak_q + weak_qn - abs(weak_q - weak_qn))/2

let off_s = (i_s_1 + i_s_2 - abs(i_s_1 - i_s_2))/2
let off_s = (off_s + i_s_3 - abs(off_s - i_s_3))/2
let off_s = (off_s + i_s_4 - abs(off_s - i_s_4))/2
let off_r = (i_r_1 + i_r_2 - abs(i_r_1 - i_r_2))/2
let off_r = (off_r + i_r_3 - abs(off_r - i_r_3))/2
let off_r = (off_r + i_r_4 - abs(off_r - i_r_4))/2
let ioff_fa = -1e15*(off_s + off_r - abs(off_s - off_r))/2

* One print a group, so that a failed measure leaves only the figures that rest on it unset.
print vdls_h_mv vdls_l_mv window_mv vdls_h_margin_mv nm_low_mv nm_high_mv
print voh_pct vol_pct
print ion_fa
print ioff_fa
.endc
.end
