umsel delay deck sg13g2_dfrbp_1.RESET_B.Q_N.CLK1_D0
* sg13g2_dfrbp_1 RESET_B to Q_N, side state CLK=1, D=0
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
cload q_n 0 1e-15

.control
* point 0: slew 0.0186 ns, load 0.001 pF
alter @vclk[pwl] = [ 0 0 1e-10 0 1.31e-10 1.2 6.31e-10 1.2 6.62e-10 0 7.12e-10 0 7.43e-10 1.2 ]
alter @vd[pwl] = [ 0 1.2 1.043e-09 1.2 1.074e-09 0 ]
alter @vreset_b[pwl] = [ 0 1.2 1.574e-09 1.2 1.605e-09 0 ]
alter cload = 0.001e-12
echo "stop time 2.12e-09"
tran 1e-12 2.12e-09 0 1.25e-12
meas tran cell_rise_0 trig at=1.5895e-09 targ v(q_n) val=0.6 rise=1 td=1.574e-09
meas tran rise_transition_0 trig v(q_n) val=0.24 rise=1 td=1.574e-09 targ v(q_n) val=0.96 rise=1 td=1.574e-09
meas tran settle_rise_0 find v(q_n) at=2.119e-09
destroy all
* point 1: slew 2.5074 ns, load 0.3 pF
alter @vclk[pwl] = [ 0 0 1e-10 0 1.31e-10 1.2 6.31e-10 1.2 6.62e-10 0 1.5662e-08 0 1.5693e-08 1.2 ]
alter @vd[pwl] = [ 0 1.2 1.5993e-08 1.2 1.6024e-08 0 ]
alter @vreset_b[pwl] = [ 0 1.2 1.6524e-08 1.2 2.0703e-08 0 ]
alter cload = 0.3e-12
echo "stop time 2.5703e-08"
tran 1e-12 2.5703e-08 0 2e-11
meas tran cell_rise_1 trig at=1.86135e-08 targ v(q_n) val=0.6 rise=1 td=1.6524e-08
meas tran rise_transition_1 trig v(q_n) val=0.24 rise=1 td=1.6524e-08 targ v(q_n) val=0.96 rise=1 td=1.6524e-08
meas tran settle_rise_1 find v(q_n) at=2.5702e-08
destroy all
.endc
.end
