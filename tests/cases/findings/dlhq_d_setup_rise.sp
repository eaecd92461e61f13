umsel finding bench, sg13g2_dlhq_1 D setup_falling rise_constraint at (18.6 ps, 2.5074 ns)
* The latch starts open with D at the old 0, so the operating point is its steady state. D rises at
* the setup value (constraint, ahead of the GATE 50 % point), set here to the kit's, and Q must take
* the 1 through the open latch and keep it once GATE has fallen.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.options reltol=1e-4 abstol=1e-13

.param vdd=1.2
.param data_slew=0.0186n gate_slew=2.5074n
.param tc=4.13n constraint=0.138445n
.param tstep=0.005n tstop=7.88406n
.param data_ramp={data_slew/0.6} gate_ramp={gate_slew/0.6}
.param tdat={tc-constraint}

vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 pwl(0 0 {tdat-data_ramp/2} 0 {tdat+data_ramp/2} {vdd})
vgate gate 0 pwl(0 {vdd} {tc-gate_ramp/2} {vdd} {tc+gate_ramp/2} 0)
xdut q d gate vdd vss sg13g2_dlhq_1
cl_q q 0 1f

.tran {tstep} {tstop} 0 {tstep}

* stimulus placement and the old 0 before D moves
.meas tran clock_mid when v(gate)={vdd/2} fall=1
.meas tran data_mid when v(d)={vdd/2} rise=1
.meas tran q_before find v(q) at={tdat-data_ramp/2}

* D to Q, timed from the D edge as the criterion is, failed when Q never takes the 1
.meas tran q_delay trig v(d) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1 td={tdat-data_ramp/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata outputs.txt v(q)
* batch mode would run the .tran again after the control block
quit
.endc
.end
