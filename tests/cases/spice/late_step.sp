umsel late step at the stop time (test input)
* sg13g2_inv_1 from A to Y at slew 1.263 ns and load 0.0024 pF, a point at which ngspice 45 fails
* one step of 2e-24 s at the stop time 5.55 ns, after the run is complete
.lib cornerMOSlv.lib mos_tt
.temp 25.0
.options reltol=0.0001 abstol=1e-13

.subckt sg13g2_inv_1 Y A VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends sg13g2_inv_1

vvdd vdd 0 1.2
vvss vss 0 0
va a 0 pwl(0 0 1 0)
xdut y a vdd vss sg13g2_inv_1
cload y 0 1e-15

.control
alter @va[pwl] = [ 0 0 1e-10 0 2.205e-09 1.2 2.825e-09 1.2 4.93e-09 0 ]
alter cload = 0.0024000000000000002e-12
echo "stop time 5.55e-09"
tran 1e-12 5.55e-09 0 1.6e-12
meas tran rise_transition trig v(y) val=0.24 rise=1 td=2.825e-09 targ v(y) val=0.96 rise=1 td=2.825e-09
meas tran settle_rise find v(y) at=5.549e-09
.endc
.end
