umsel finding bench, sg13g2_sdfbbp_1 SCE setup_rising fall_constraint at (0.14304 ns, 2.5074 ns)
* Side state D=1, SCD=0, RESET_B=SET_B=1. A fast CLK pulse stores SCD's 0 with SCE high. SCE then
* falls at the setup value (constraint, ahead of the CLK 50 % point), set here to the kit's, and the
* measured CLK edge must capture D's 1.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.options reltol=1e-4 abstol=1e-13

.param vdd=1.2
.param data_slew=0.14304n clk_slew=2.5074n fast_slew=0.0186n
.param tc=5.33n constraint=-0.0803657n
.param tstep=0.005n tstop=13.26756n
.param preset_start=0.1n preset_width=0.5n
.param data_ramp={data_slew/0.6} clk_ramp={clk_slew/0.6} fast_ramp={fast_slew/0.6}
.param tdat={tc-constraint}

vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 {vdd}
vscd scd 0 0
vreset_b reset_b 0 {vdd}
vset_b set_b 0 {vdd}
vclk clk 0 pwl(0 0 {preset_start} 0 {preset_start+fast_ramp} {vdd} {preset_start+fast_ramp+preset_width} {vdd}
+ {preset_start+2*fast_ramp+preset_width} 0 {tc-clk_ramp/2} 0 {tc+clk_ramp/2} {vdd})
vsce sce 0 pwl(0 {vdd} {tdat-data_ramp/2} {vdd} {tdat+data_ramp/2} 0)
xdut q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1
cl_q q 0 1f
cl_q_n q_n 0 1f

.tran {tstep} {tstop} 0 {tstep}

* stimulus placement and the stored 0 before the measured edge
.meas tran clock_mid when v(clk)={vdd/2} rise=2
.meas tran data_mid when v(sce)={vdd/2} fall=1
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
