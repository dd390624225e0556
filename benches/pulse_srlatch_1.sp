pulse_srlatch_1: dls_srlatch_1 from the reset state, one low pulse on SET_B

* The lines before this body set ramp, load, t_end and max_step and drive set_b.
* RESET_B starts low with SET_B high, so the operating point is the reset state (Q low).
vpwr vpwr 0 {vdd}
vreset_b reset_b 0 pwl(0 0 {ramp} {vdd})
cq q 0 {load}
cq_n q_n 0 {load}
xlatch set_b reset_b 0 0 vpwr vpwr q q_n dls_srlatch_1

* A measure at the run's own stop time can fail as out of interval, so the run goes on
* 0.1% past t_end.
.csparam t_end={t_end} t_stop={1.001*t_end} max_step={max_step}

.control
set num_threads=1
tran $&max_step $&t_stop 0 $&max_step
meas tran q_end find v(q) at=$&t_end
meas tran q_n_end find v(q_n) at=$&t_end
.endc
.end
