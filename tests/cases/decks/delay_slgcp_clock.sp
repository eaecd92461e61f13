umsel delay deck sg13g2_slgcp_1.CLK.GCLK.GATE0_SCE1
* sg13g2_slgcp_1 CLK to GCLK, side state GATE=0, SCE=1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_slgcp_1.sp
.temp 25.0
.options reltol=0.0001 abstol=1e-13

vvdd vdd 0 1.2
vvss vss 0 0
vclk clk 0 pwl(0 0 1 0)
vgate gate 0 pwl(0 0 1 0)
vsce sce 0 pwl(0 0 1 0)
xdut gclk clk gate sce vdd vss sg13g2_slgcp_1
cload gclk 0 1e-15

.control
* point 0: slew 0.0186 ns, load 0.001 pF
alter @vclk[pwl] = [ 0 0 1e-10 0 1.31e-10 1.2 6.81e-10 1.2 7.12e-10 0 ]
alter @vgate[pwl] = [ 0 0 ]
alter @vsce[pwl] = [ 0 1.2 ]
alter cload = 0.001e-12
echo "stop time 1.262e-09"
tran 1e-12 1.262e-09 0 1.25e-12
meas tran cell_rise_0 trig at=1.155e-10 targ v(gclk) val=0.6 rise=1 td=1e-10
meas tran rise_transition_0 trig v(gclk) val=0.24 rise=1 td=1e-10 targ v(gclk) val=0.96 rise=1 td=1e-10
meas tran settle_rise_0 find v(gclk) at=6.8e-10
meas tran cell_fall_0 trig at=6.965e-10 targ v(gclk) val=0.6 fall=1 td=6.81e-10
meas tran fall_transition_0 trig v(gclk) val=0.96 fall=1 td=6.81e-10 targ v(gclk) val=0.24 fall=1 td=6.81e-10
meas tran settle_fall_0 find v(gclk) at=1.261e-09
destroy all
* point 1: slew 2.5074 ns, load 0.3 pF
alter @vclk[pwl] = [ 0 0 1e-10 0 4.279e-09 1.2 1.9779e-08 1.2 2.3958e-08 0 ]
alter @vgate[pwl] = [ 0 0 ]
alter @vsce[pwl] = [ 0 1.2 ]
alter cload = 0.3e-12
echo "stop time 3.9458e-08"
tran 1e-12 3.9458e-08 0 2e-11
meas tran cell_rise_1 trig at=2.1895e-09 targ v(gclk) val=0.6 rise=1 td=1e-10
meas tran rise_transition_1 trig v(gclk) val=0.24 rise=1 td=1e-10 targ v(gclk) val=0.96 rise=1 td=1e-10
meas tran settle_rise_1 find v(gclk) at=1.9778e-08
meas tran cell_fall_1 trig at=2.18685e-08 targ v(gclk) val=0.6 fall=1 td=1.9779e-08
meas tran fall_transition_1 trig v(gclk) val=0.96 fall=1 td=1.9779e-08 targ v(gclk) val=0.24 fall=1 td=1.9779e-08
meas tran settle_fall_1 find v(gclk) at=3.9457e-08
destroy all
.endc
.end
