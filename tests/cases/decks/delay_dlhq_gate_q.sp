umsel delay deck sg13g2_dlhq_1.GATE.Q.none
* sg13g2_dlhq_1 GATE to Q, side state none
.lib cornerMOSlv.lib mos_tt
.include sg13g2_dlhq_1.sp
.temp 25.0
.options reltol=0.0001 abstol=1e-13

vvdd vdd 0 1.2
vvss vss 0 0
vd d 0 pwl(0 0 1 0)
vgate gate 0 pwl(0 0 1 0)
xdut q d gate vdd vss sg13g2_dlhq_1
cload q 0 1e-15

.control
* point 0: slew 0.0186 ns, load 0.001 pF
alter @vd[pwl] = [ 0 0 7.12e-10 0 7.43e-10 1.2 2.155e-09 1.2 2.186e-09 0 ]
alter @vgate[pwl] = [ 0 0 1e-10 0 1.31e-10 1.2 6.31e-10 1.2 6.62e-10 0 1.243e-09 0 1.274e-09 1.2 1.824e-09 1.2 1.855e-09 0 2.686e-09 0 2.717e-09 1.2 ]
alter cload = 0.001e-12
echo "stop time 3.267e-09"
tran 1e-12 3.267e-09 0 1.25e-12
meas tran cell_rise_0 trig at=1.2585e-09 targ v(q) val=0.6 rise=1 td=1.243e-09
meas tran rise_transition_0 trig v(q) val=0.24 rise=1 td=1.243e-09 targ v(q) val=0.96 rise=1 td=1.243e-09
meas tran settle_rise_0 find v(q) at=1.823e-09
meas tran cell_fall_0 trig at=2.7015e-09 targ v(q) val=0.6 fall=1 td=2.686e-09
meas tran fall_transition_0 trig v(q) val=0.96 fall=1 td=2.686e-09 targ v(q) val=0.24 fall=1 td=2.686e-09
meas tran settle_fall_0 find v(q) at=3.266e-09
destroy all
* point 1: slew 2.5074 ns, load 0.3 pF
alter @vd[pwl] = [ 0 0 1.5662e-08 0 1.5693e-08 1.2 3.6203e-08 1.2 3.6234e-08 0 ]
alter @vgate[pwl] = [ 0 0 1e-10 0 1.31e-10 1.2 6.31e-10 1.2 6.62e-10 0 1.6193e-08 0 2.0372e-08 1.2 3.5872e-08 1.2 3.5903e-08 0 3.6734e-08 0 4.0913e-08 1.2 ]
alter cload = 0.3e-12
echo "stop time 5.6413e-08"
tran 1e-12 5.6413e-08 0 2e-11
meas tran cell_rise_1 trig at=1.82825e-08 targ v(q) val=0.6 rise=1 td=1.6193e-08
meas tran rise_transition_1 trig v(q) val=0.24 rise=1 td=1.6193e-08 targ v(q) val=0.96 rise=1 td=1.6193e-08
meas tran settle_rise_1 find v(q) at=3.5871e-08
meas tran cell_fall_1 trig at=3.88235e-08 targ v(q) val=0.6 fall=1 td=3.6734e-08
meas tran fall_transition_1 trig v(q) val=0.96 fall=1 td=3.6734e-08 targ v(q) val=0.24 fall=1 td=3.6734e-08
meas tran settle_fall_1 find v(q) at=5.6412e-08
destroy all
.endc
.end
