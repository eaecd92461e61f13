umsel delay deck sg13g2_dfrbp_1.CLK.Q.RESET_B1
* sg13g2_dfrbp_1 CLK to Q, side state RESET_B=1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dfrbp_1.sp
.temp 25.0
.options reltol=0.0001 abstol=1e-13

vvdd vdd 0 1.2
vvss vss 0 0
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
vreset_b reset_b 0 pwl(0 0 1 0)
xdut clk d q q_n reset_b vdd vss sg13g2_dfrbp_1
cload q 0 1e-15

.control
* point 0: slew 0.0186 ns, load 0.001 pF
alter @vclk[pwl] = [ 0 0 1e-10 0 1.31e-10 1.2 6.31e-10 1.2 6.62e-10 0 1.218e-09 0 1.249e-09 1.2 1.774e-09 1.2 1.805e-09 0 2.636e-09 0 2.667e-09 1.2 ]
alter @vd[pwl] = [ 0 0 6.87e-10 0 7.18e-10 1.2 2.105e-09 1.2 2.136e-09 0 ]
alter @vreset_b[pwl] = [ 0 1.2 ]
alter cload = 0.001e-12
echo "stop time 3.192e-09"
tran 1e-12 3.192e-09 0 1.25e-12
meas tran cell_rise_0 trig at=1.2335e-09 targ v(q) val=0.6 rise=1 td=1.218e-09
meas tran rise_transition_0 trig v(q) val=0.24 rise=1 td=1.218e-09 targ v(q) val=0.96 rise=1 td=1.218e-09
meas tran settle_rise_0 find v(q) at=1.773e-09
meas tran cell_fall_0 trig at=2.6515e-09 targ v(q) val=0.6 fall=1 td=2.636e-09
meas tran fall_transition_0 trig v(q) val=0.96 fall=1 td=2.636e-09 targ v(q) val=0.24 fall=1 td=2.636e-09
meas tran settle_fall_0 find v(q) at=3.191e-09
destroy all
* point 1: slew 2.5074 ns, load 0.3 pF
alter @vclk[pwl] = [ 0 0 1e-10 0 1.31e-10 1.2 6.31e-10 1.2 6.62e-10 0 8.693e-09 0 1.2872e-08 1.2 2.0872e-08 1.2 2.0903e-08 0 2.1734e-08 0 2.5913e-08 1.2 ]
alter @vd[pwl] = [ 0 0 8.162e-09 0 8.193e-09 1.2 2.1203e-08 1.2 2.1234e-08 0 ]
alter @vreset_b[pwl] = [ 0 1.2 ]
alter cload = 0.3e-12
echo "stop time 3.3913e-08"
tran 1e-12 3.3913e-08 0 2e-11
meas tran cell_rise_1 trig at=1.07825e-08 targ v(q) val=0.6 rise=1 td=8.693e-09
meas tran rise_transition_1 trig v(q) val=0.24 rise=1 td=8.693e-09 targ v(q) val=0.96 rise=1 td=8.693e-09
meas tran settle_rise_1 find v(q) at=2.0871e-08
meas tran cell_fall_1 trig at=2.38235e-08 targ v(q) val=0.6 fall=1 td=2.1734e-08
meas tran fall_transition_1 trig v(q) val=0.96 fall=1 td=2.1734e-08 targ v(q) val=0.24 fall=1 td=2.1734e-08
meas tran settle_fall_1 find v(q) at=3.3912e-08
destroy all
.endc
.end
