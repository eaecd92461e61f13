umsel plain latch testbench, sg13g2_dlhq_1, D against GATE falling
* The test replaces the .param values below, which are set for a hand run at the 0.0186 ns point.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.options reltol=1e-4 abstol=1e-13

.param vdd=1.2
.param data_slew=0.0186n gate_slew=0.0186n
.param tdat=1.0310n offset=0.1n
.param d_old=0 d_new=1.2
.param tstep=5p tstop=2.9n
.param data_ramp={data_slew/0.6} gate_ramp={gate_slew/0.6} tc={tdat+offset}

vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 pwl(0 {d_old} {tdat-data_ramp/2} {d_old} {tdat+data_ramp/2} {d_new})
vgate gate 0 pwl(0 {vdd} {tc-gate_ramp/2} {vdd} {tc+gate_ramp/2} 0)
xdut q d gate vdd vss sg13g2_dlhq_1
cl_q q 0 1f

.tran {tstep} {tstop} 0 {tstep}

* stimulus placement, read back by the test
.meas tran data_mid when v(d)={vdd/2} cross=1
.meas tran gate_mid when v(gate)={vdd/2} fall=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata q.txt v(q)
* batch mode would run the .tran again after the control block
quit
.endc
.end
