umsel finding bench, sg13g2_dfrbp_2 D hold_rising fall_constraint at (2.5074 ns, 18.6 ps)
* A fast CLK pulse stores 0 and D rises to the old 1. The measured CLK edge must capture that 1
* while D falls at the hold value (constraint, from the CLK 50 % point), set here to the kit's.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.options reltol=1e-4 abstol=1e-13

.param vdd=1.2
.param data_slew=2.5074n clk_slew=0.0186n fast_slew=0.0186n
.param tc=4.51n constraint=-0.420117n
.param tstep=0.005n tstop=8.38119n
.param preset_start=0.1n preset_width=0.5n set_old=1n
.param data_ramp={data_slew/0.6} clk_ramp={clk_slew/0.6} fast_ramp={fast_slew/0.6}
.param tdat={tc+constraint}

vvdd vdd 0 {vdd}
vvss vss 0 0
vreset_b reset_b 0 {vdd}
vclk clk 0 pwl(0 0 {preset_start} 0 {preset_start+fast_ramp} {vdd} {preset_start+fast_ramp+preset_width} {vdd}
+ {preset_start+2*fast_ramp+preset_width} 0 {tc-clk_ramp/2} 0 {tc+clk_ramp/2} {vdd})
vd d 0 pwl(0 0 {set_old} 0 {set_old+fast_ramp} {vdd} {tdat-data_ramp/2} {vdd} {tdat+data_ramp/2} 0)
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_2
cl_q q 0 1f
cl_q_n q_n 0 1f

.tran {tstep} {tstop} 0 {tstep}

* stimulus placement and the stored 0 before the measured edge
.meas tran clock_mid when v(clk)={vdd/2} rise=2
.meas tran data_mid when v(d)={vdd/2} fall=1
.meas tran q_before find v(q) at={tc-clk_ramp/2}
.meas tran qn_before find v(q_n) at={tc-clk_ramp/2}

* clock to output, failed when an output never takes the captured 1
.meas tran q_delay trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1 td={tc-clk_ramp/2}
.meas tran qn_delay trig v(clk) val={vdd/2} rise=2 targ v(q_n) val={vdd/2} fall=1 td={tc-clk_ramp/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata outputs.txt v(q) v(q_n)
* batch mode would run the .tran again after the control block
quit
.endc
.end
