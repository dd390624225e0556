drive_levels: every input of every cell driven from the library's worst settled levels

* The level instances sit on ideal rails. Driving them from the worst levels
* instead would close a loop through the min and max sources that can latch in
* either state. The run starts from zero (uic), because ngspice's operating
* point of all the cells fails gmin and source stepping at ss. On the
* extracted cells every output settles within 2 s, well inside the first hold.
* The latch's level instances that hold with both inputs high get a set or reset
* edge first, and its switched inputs cross the both-low state on purpose.
.param settle=400 edge=100 max_step=0.5 pulse=20
.param t_rise={settle} t_high={settle+edge} t_fall={2*settle+edge} t_low={2*settle+2*edge} t_end={3*settle+2*edge}
.csparam supply={vdd} max_step={max_step} t_rise={t_rise} t_fall={t_fall} t_end={t_end}
vpwr vpwr 0 {vdd}

* settled levels, one instance per static input state
xinv_high 0 0 0 vpwr vpwr inv_high dls_inv_1
xinv_low vpwr 0 0 vpwr vpwr inv_low dls_inv_1
xnand2_high_00 0 0 0 0 vpwr vpwr nand2_high_00 dls_nand2_1
xnand2_high_01 0 vpwr 0 0 vpwr vpwr nand2_high_01 dls_nand2_1
xnand2_high_10 vpwr 0 0 0 vpwr vpwr nand2_high_10 dls_nand2_1
xnand2_low_11 vpwr vpwr 0 0 vpwr vpwr nand2_low_11 dls_nand2_1
xnor2_high_00 0 0 0 0 vpwr vpwr nor2_high_00 dls_nor2_1
xnor2_low_01 0 vpwr 0 0 vpwr vpwr nor2_low_01 dls_nor2_1
xnor2_low_10 vpwr 0 0 0 vpwr vpwr nor2_low_10 dls_nor2_1
xnor2_low_11 vpwr vpwr 0 0 vpwr vpwr nor2_low_11 dls_nor2_1
xsrlatch_set 0 vpwr 0 0 vpwr vpwr srlatch_high_set_q srlatch_low_set_qn dls_srlatch_1
xsrlatch_reset vpwr 0 0 0 vpwr vpwr srlatch_low_reset_q srlatch_high_reset_qn dls_srlatch_1
xsrlatch_both_low 0 0 0 0 vpwr vpwr srlatch_high_both_low_q srlatch_high_both_low_qn dls_srlatch_1
vpulse_low pulse_low 0 pwl(0 0 {pulse} 0 {pulse+0.1} {vdd})
xsrlatch_held_set pulse_low vpwr 0 0 vpwr vpwr srlatch_high_held_q srlatch_low_held_qn dls_srlatch_1
xsrlatch_held_reset vpwr pulse_low 0 0 vpwr vpwr srlatch_low_held_q srlatch_high_held_qn dls_srlatch_1

* worst VOL and VOH
bworst_gate_low worst_gate_low 0 V = max(max(max(v(inv_low), v(nand2_low_11)), max(v(nor2_low_01), v(nor2_low_10))), v(nor2_low_11))
bworst_gate_high worst_gate_high 0 V = min(min(min(v(inv_high), v(nand2_high_00)), min(v(nand2_high_01), v(nand2_high_10))), v(nor2_high_00))
bworst_srlatch_low worst_srlatch_low 0 V = max(max(v(srlatch_low_set_qn), v(srlatch_low_reset_q)), max(v(srlatch_low_held_qn), v(srlatch_low_held_q)))
bworst_srlatch_high worst_srlatch_high 0 V = min(min(min(v(srlatch_high_set_q), v(srlatch_high_reset_qn)), min(v(srlatch_high_both_low_q), v(srlatch_high_both_low_qn))), min(v(srlatch_high_held_q), v(srlatch_high_held_qn)))
bworst_low worst_low 0 V = max(v(worst_gate_low), v(worst_srlatch_low))
bworst_high worst_high 0 V = min(v(worst_gate_high), v(worst_srlatch_high))

* switched input, from worst VOL up to worst VOH and back
vshape shape 0 pwl(0 0 {t_rise} 0 {t_high} 1 {t_fall} 1 {t_low} 0 {t_end} 0)
bswitched switched 0 V = v(worst_low) + (v(worst_high) - v(worst_low))*v(shape)

* one input switched, the other at its non-controlling worst level
xinv switched 0 0 vpwr vpwr y_inv dls_inv_1
xnand2_a switched worst_high 0 0 vpwr vpwr y_nand2_a dls_nand2_1
xnand2_b worst_high switched 0 0 vpwr vpwr y_nand2_b dls_nand2_1
xnor2_a switched worst_low 0 0 vpwr vpwr y_nor2_a dls_nor2_1
xnor2_b worst_low switched 0 0 vpwr vpwr y_nor2_b dls_nor2_1

* the latch: each input switched with the other at the worst low, where Q follows !SET_B
* and Q_N follows !RESET_B, and each held state entered from the worst low and held with
* both inputs at the worst high
xsrlatch_s switched worst_low 0 0 vpwr vpwr y_srlatch_s qn_srlatch_s dls_srlatch_1
xsrlatch_r worst_low switched 0 0 vpwr vpwr q_srlatch_r y_srlatch_r dls_srlatch_1
xsrlatch_hold_set switched worst_high 0 0 vpwr vpwr high_srlatch_hold_set low_srlatch_hold_set dls_srlatch_1
xsrlatch_hold_reset worst_high switched 0 0 vpwr vpwr low_srlatch_hold_reset high_srlatch_hold_reset dls_srlatch_1

.control
set num_threads=1
tran $&max_step $&t_end 0 $&max_step uic

* worst levels
meas tran worst_vol find v(worst_low) at=$&t_end
meas tran worst_voh find v(worst_high) at=$&t_end

* output before the rising input, after it, and after the falling one
meas tran before_inv find v(y_inv) at=$&t_rise
meas tran low_inv find v(y_inv) at=$&t_fall
meas tran after_inv find v(y_inv) at=$&t_end
meas tran before_nand2_a find v(y_nand2_a) at=$&t_rise
meas tran low_nand2_a find v(y_nand2_a) at=$&t_fall
meas tran after_nand2_a find v(y_nand2_a) at=$&t_end
meas tran before_nand2_b find v(y_nand2_b) at=$&t_rise
meas tran low_nand2_b find v(y_nand2_b) at=$&t_fall
meas tran after_nand2_b find v(y_nand2_b) at=$&t_end
meas tran before_nor2_a find v(y_nor2_a) at=$&t_rise
meas tran low_nor2_a find v(y_nor2_a) at=$&t_fall
meas tran after_nor2_a find v(y_nor2_a) at=$&t_end
meas tran before_nor2_b find v(y_nor2_b) at=$&t_rise
meas tran low_nor2_b find v(y_nor2_b) at=$&t_fall
meas tran after_nor2_b find v(y_nor2_b) at=$&t_end
meas tran before_srlatch_s find v(y_srlatch_s) at=$&t_rise
meas tran low_srlatch_s find v(y_srlatch_s) at=$&t_fall
meas tran after_srlatch_s find v(y_srlatch_s) at=$&t_end
meas tran before_srlatch_r find v(y_srlatch_r) at=$&t_rise
meas tran low_srlatch_r find v(y_srlatch_r) at=$&t_fall
meas tran after_srlatch_r find v(y_srlatch_r) at=$&t_end

* held latch outputs before, while and after both inputs sit at the worst high
meas tran high_set_before find v(high_srlatch_hold_set) at=$&t_rise
meas tran high_set_held find v(high_srlatch_hold_set) at=$&t_fall
meas tran high_set_after find v(high_srlatch_hold_set) at=$&t_end
meas tran low_set_before find v(low_srlatch_hold_set) at=$&t_rise
meas tran low_set_held find v(low_srlatch_hold_set) at=$&t_fall
meas tran low_set_after find v(low_srlatch_hold_set) at=$&t_end
meas tran high_reset_before find v(high_srlatch_hold_reset) at=$&t_rise
meas tran high_reset_held find v(high_srlatch_hold_reset) at=$&t_fall
meas tran high_reset_after find v(high_srlatch_hold_reset) at=$&t_end
meas tran low_reset_before find v(low_srlatch_hold_reset) at=$&t_rise
meas tran low_reset_held find v(low_srlatch_hold_reset) at=$&t_fall
meas tran low_reset_after find v(low_srlatch_hold_reset) at=$&t_end

* Min and max are written without if, so that a failed measure leaves the figure unset.
let high_inv = (before_inv + after_inv - abs(before_inv - after_inv))/2
let high_nand2_a = (before_nand2_a + after_nand2_a - abs(before_nand2_a - after_nand2_a))/2
let high_nand2_b = (before_nand2_b + after_nand2_b - abs(before_nand2_b - after_nand2_b))/2
let high_nor2_a = (before_nor2_a + after_nor2_a - abs(before_nor2_a - after_nor2_a))/2
let high_nor2_b = (before_nor2_b + after_nor2_b - abs(before_nor2_b - after_nor2_b))/2
let high_srlatch_s = (before_srlatch_s + after_srlatch_s - abs(before_srlatch_s - after_srlatch_s))/2
let high_srlatch_r = (before_srlatch_r + after_srlatch_r - abs(before_srlatch_r - after_srlatch_r))/2
let high_hold_set = (high_set_before + high_set_held - abs(high_set_before - high_set_held))/2
let high_hold_set = (high_hold_set + high_set_after - abs(high_hold_set - high_set_after))/2
let high_hold_reset = (high_reset_before + high_reset_held - abs(high_reset_before - high_reset_held))/2
let high_hold_reset = (high_hold_reset + high_reset_after - abs(high_hold_reset - high_reset_after))/2
let low_hold_set = (low_set_before + low_set_held + abs(low_set_before - low_set_held))/2
let low_hold_set = (low_hold_set + low_set_after + abs(low_hold_set - low_set_after))/2
let low_hold_reset = (low_reset_before + low_reset_held + abs(low_reset_before - low_reset_held))/2
let low_hold_reset = (low_hold_reset + low_reset_after + abs(low_hold_reset - low_reset_after))/2

* worst of every cell and input
let low_nand2 = (low_nand2_a + low_nand2_b + abs(low_nand2_a - low_nand2_b))/2
let low_nor2 = (low_nor2_a + low_nor2_b + abs(low_nor2_a - low_nor2_b))/2
let low_gates = (low_nand2 + low_nor2 + abs(low_nand2 - low_nor2))/2
let low_srlatch_switched = (low_srlatch_s + low_srlatch_r + abs(low_srlatch_s - low_srlatch_r))/2
let low_srlatch_held = (low_hold_set + low_hold_reset + abs(low_hold_set - low_hold_reset))/2
let low_srlatch = (low_srlatch_switched + low_srlatch_held + abs(low_srlatch_switched - low_srlatch_held))/2
let low_gates = (low_gates + low_srlatch + abs(low_gates - low_srlatch))/2
let low = (low_inv + low_gates + abs(low_inv - low_gates))/2
let high_nand2 = (high_nand2_a + high_nand2_b - abs(high_nand2_a - high_nand2_b))/2
let high_nor2 = (high_nor2_a + high_nor2_b - abs(high_nor2_a - high_nor2_b))/2
let high_gates = (high_nand2 + high_nor2 - abs(high_nand2 - high_nor2))/2
let high_srlatch_switched = (high_srlatch_s + high_srlatch_r - abs(high_srlatch_s - high_srlatch_r))/2
let high_srlatch_held = (high_hold_set + high_hold_reset - abs(high_hold_set - high_hold_reset))/2
let high_srlatch = (high_srlatch_switched + high_srlatch_held - abs(high_srlatch_switched - high_srlatch_held))/2
let high_gates = (high_gates + high_srlatch - abs(high_gates - high_srlatch))/2
let high = (high_inv + high_gates - abs(high_inv - high_gates))/2

* swing of each cell and input
let swing_inv = high_inv - low_inv
let swing_nand2_a = high_nand2_a - low_nand2_a
let swing_nand2_b = high_nand2_b - low_nand2_b
let swing_nor2_a = high_nor2_a - low_nor2_a
let swing_nor2_b = high_nor2_b - low_nor2_b
let swing_srlatch_s = high_srlatch_s - low_srlatch_s
let swing_srlatch_r = high_srlatch_r - low_srlatch_r
let swing_hold_set = high_hold_set - low_hold_set
let swing_hold_reset = high_hold_reset - low_hold_reset
let swing_nand2 = (swing_nand2_a + swing_nand2_b - abs(swing_nand2_a - swing_nand2_b))/2
let swing_nor2 = (swing_nor2_a + swing_nor2_b - abs(swing_nor2_a - swing_nor2_b))/2
let swing_srlatch_switched = (swing_srlatch_s + swing_srlatch_r - abs(swing_srlatch_s - swing_srlatch_r))/2
let swing_srlatch_held = (swing_hold_set + swing_hold_reset - abs(swing_hold_set - swing_hold_reset))/2
let swing_srlatch = (swing_srlatch_switched + swing_srlatch_held - abs(swing_srlatch_switched - swing_srlatch_held))/2
let swing_gates = (swing_nand2 + swing_nor2 - abs(swing_nand2 - swing_nor2))/2
let swing_gates = (swing_gates + swing_srlatch - abs(swing_gates - swing_srlatch))/2
let swing = (swing_inv + swing_gates - abs(swing_inv - swing_gates))/2

let worst_vol_pct = 100*worst_vol/supply
let worst_voh_pct = 100*worst_voh/supply
let low_pct = 100*low/supply
let high_pct = 100*high/supply
let worst_swing_pct = 100*swing/supply
print worst_vol_pct worst_voh_pct low_pct high_pct worst_swing_pct
.endc
.end
