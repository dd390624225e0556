supply_nand2_1: dls_nand2_1 driven by dls_inv_1 through every input transition, and its drive into a low Y

* Two copies of the gate each have both inputs driven by a dls_inv_1 from an ideal stepped
* source, and one dls_inv_1 on Y: the fast copy with its drivers unloaded, the slow copy with
* 25 fF on each driver's output. The input states (A B) run 00 01 00 10 00 11 01 10 01 11 10
* 11 00, which takes every ordered pair of states once. Each is held for hold seconds and Y is
* read a hundredth of a hold before the next edge. A state is wrong where Y is not within 10%
* of VDD of its rail, the bounds of drive_levels. At the slowest point, ss at 0.3 V, the slow
* copy's drivers and Y settle within 7 s of an edge. The run starts from zero (uic), as
* drive_levels does.
* A third copy has A at VDD and B at 0 V, and Y forced from 0 V up to 20% of VDD along the
* rest of the run after the first hold: the least current that it drives into Y. The ramp's
* own charging current into a few fF is under 0.001 fA at 1.0 V.
.param hold=100 edge=1e-3 cslow=25f max_step=10
.param t1={hold} t2={2*hold} t3={3*hold} t4={4*hold} t5={5*hold} t6={6*hold} t7={7*hold}
.param t8={8*hold} t9={9*hold} t10={10*hold} t11={11*hold} t12={12*hold} t13={13*hold}
.csparam supply={vdd} max_step={max_step} hold={hold} t_end={t13}
vpwr vpwr 0 {vdd}

* each driver's input is the inverse of its gate input
vna na 0 pwl(0 {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0
+ {t6} 0 {t6+edge} {vdd} {t7} {vdd} {t7+edge} 0 {t8} 0 {t8+edge} {vdd} {t9} {vdd} {t9+edge} 0
+ {t12} 0 {t12+edge} {vdd} {t13} {vdd})
vnb nb 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t5} {vdd} {t5+edge} 0
+ {t7} 0 {t7+edge} {vdd} {t8} {vdd} {t8+edge} 0 {t10} 0 {t10+edge} {vdd} {t11} {vdd}
+ {t11+edge} 0 {t12} 0 {t12+edge} {vdd} {t13} {vdd})

xdrv_a_fast na 0 0 vpwr vpwr a_fast dls_inv_1
xdrv_b_fast nb 0 0 vpwr vpwr b_fast dls_inv_1
xfast a_fast b_fast 0 0 vpwr vpwr y_fast dls_nand2_1
xload_fast y_fast 0 0 vpwr vpwr l_fast dls_inv_1

xdrv_a_slow na 0 0 vpwr vpwr a_slow dls_inv_1
xdrv_b_slow nb 0 0 vpwr vpwr b_slow dls_inv_1
ca_slow a_slow 0 {cslow}
cb_slow b_slow 0 {cslow}
xslow a_slow b_slow 0 0 vpwr vpwr y_slow dls_nand2_1
xload_slow y_slow 0 0 vpwr vpwr l_slow dls_inv_1

* A at VDD, B at 0 V, Y forced
vy y_drive 0 pwl(0 0 {t1} 0 {t13} {0.2*vdd})
xdrive vpwr 0 0 0 vpwr vpwr y_drive dls_nand2_1

.control
set num_threads=1
tran $&max_step $&t_end 0 $&max_step uic

let read = hold/100
let at1 = hold - read
let at2 = 2*hold - read
let at3 = 3*hold - read
let at4 = 4*hold - read
let at5 = 5*hold - read
let at6 = 6*hold - read
let at7 = 7*hold - read
let at8 = 8*hold - read
let at9 = 9*hold - read
let at10 = 10*hold - read
let at11 = 11*hold - read
let at12 = 12*hold - read
let at13 = 13*hold - read

* Y of each copy at the end of each state
meas tran f1 find v(y_fast) at=$&at1
meas tran f2 find v(y_fast) at=$&at2
meas tran f3 find v(y_fast) at=$&at3
meas tran f4 find v(y_fast) at=$&at4
meas tran f5 find v(y_fast) at=$&at5
meas tran f6 find v(y_fast) at=$&at6
meas tran f7 find v(y_fast) at=$&at7
meas tran f8 find v(y_fast) at=$&at8
meas tran f9 find v(y_fast) at=$&at9
meas tran f10 find v(y_fast) at=$&at10
meas tran f11 find v(y_fast) at=$&at11
meas tran f12 find v(y_fast) at=$&at12
meas tran f13 find v(y_fast) at=$&at13
meas tran s1 find v(y_slow) at=$&at1
meas tran s2 find v(y_slow) at=$&at2
meas tran s3 find v(y_slow) at=$&at3
meas tran s4 find v(y_slow) at=$&at4
meas tran s5 find v(y_slow) at=$&at5
meas tran s6 find v(y_slow) at=$&at6
meas tran s7 find v(y_slow) at=$&at7
meas tran s8 find v(y_slow) at=$&at8
meas tran s9 find v(y_slow) at=$&at9
meas tran s10 find v(y_slow) at=$&at10
meas tran s11 find v(y_slow) at=$&at11
meas tran s12 find v(y_slow) at=$&at12
meas tran s13 find v(y_slow) at=$&at13

* least current into Y along the forced ramp
meas tran drive_a min i(vy) from=$&hold to=$&t_end

* Y must be high in every state but 11, the sixth, tenth and twelfth. Comparisons are
* written without if, so that a failed measure leaves the figure unset.
let hi = 0.9*supply
let lo = 0.1*supply
let fast_wrong = (f1 lt hi) + (f2 lt hi) + (f3 lt hi) + (f4 lt hi) + (f5 lt hi) + (f6 gt lo) + (f7 lt hi) + (f8 lt hi) + (f9 lt hi) + (f10 gt lo) + (f11 lt hi) + (f12 gt lo) + (f13 lt hi)
let slow_wrong = (s1 lt hi) + (s2 lt hi) + (s3 lt hi) + (s4 lt hi) + (s5 lt hi) + (s6 gt lo) + (s7 lt hi) + (s8 lt hi) + (s9 lt hi) + (s10 gt lo) + (s11 lt hi) + (s12 gt lo) + (s13 lt hi)
let wrong_states = fast_wrong + slow_wrong

* the state where B falls with A high, in both copies, as a share of VDD
let b_fall_fast_pct = 100*f11/supply
let b_fall_slow_pct = 100*s11/supply
let drive_fa = 1e15*drive_a
print fast_wrong slow_wrong wrong_states b_fall_fast_pct b_fall_slow_pct drive_fa
.endc
.end
