umsel plain clock-gate testbench, sg13g2_slgcp_1, GATE against CLK rising
* The test replaces the .param values below, which are set for the reference run at the 0.0186 ns point.
.lib cornerMOSlv.lib mos_tt
.include cell.sp
.temp 25
.options reltol=1e-4 abstol=1e-13

.param vdd=1.2
.param gate_slew=0.0186n clk_slew=0.0186n
.param tdat=1.031n tc=2.062n
.param g_old=0 g_new=1.2
.param tstep=5p tstop=7.0775n
.param gate_ramp={gate_slew/0.6} clk_ramp={clk_slew/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
vsce sce 0 0
vgate gate 0 pwl(0 {g_old} {tdat-gate_ramp/2} {g_old} {tdat+gate_ramp/2} {g_new})
vclk clk 0 pwl(0 0 {tc-clk_ramp/2} 0 {tc+clk_ramp/2} {vdd})
xdut gclk clk gate sce vdd vss sg13g2_slgcp_1
cl_gclk gclk 0 1f

.tran {tstep} {tstop} 0 {tstep}

* stimulus placement, read back by the test
.meas tran gate_mid when v(gate)={vdd/2} cross=1
.meas tran clk_mid when v(clk)={vdd/2} rise=1
.meas tran gate_lag param='gate_mid-tdat'
.meas tran clk_lag param='clk_mid-tc'

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata gclk.txt v(gclk)
* leave here, because ngspice -b runs the .tran once more after this block
quit
.endc
.end
