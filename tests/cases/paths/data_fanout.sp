umsel plain fan-out testbench, one sg13g2_buf_1 from a port into the D pins of the registers of sta/fanout.v
* Written apart from umsel/paths.py. The port ramps 20-80 % in 0.1 ns, the clocks are low and every
* clear and set is inactive. The test writes cells.sp beside this file.
.lib cornerMOSlv.lib mos_tt
.include cells.sp
.temp 25

.param vdd=1.2 ramp={0.1n/0.6} t0=0.3n
vvdd vdd 0 {vdd}
vvss vss 0 0
vlow low 0 0
vrise d_rise 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd})
vfall d_fall 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp} 0)

* one copy of the net for each edge
xbuf_r dbuf_r d_rise vdd vss sg13g2_buf_1
xr0_r q0r qn0r low dbuf_r vdd vdd vss sg13g2_dfrbp_1
xr1_r q1r qn1r low dbuf_r vdd vdd vss sg13g2_dfrbp_2
xr2_r q2r qn2r low dbuf_r vdd low low vdd vdd vss sg13g2_sdfbbp_1
xr3_r q3r low dbuf_r vdd vdd vss sg13g2_dfrbpq_1
xr4_r q4r low dbuf_r vdd vdd vss sg13g2_dfrbpq_1
xr5_r q5r low dbuf_r vdd vdd vss sg13g2_dfrbpq_1
xr6_r q6r low dbuf_r vdd vdd vss sg13g2_dfrbpq_1
xr7_r q7r low dbuf_r vdd vdd vss sg13g2_dfrbpq_1

xbuf_f dbuf_f d_fall vdd vss sg13g2_buf_1
xr0_f q0f qn0f low dbuf_f vdd vdd vss sg13g2_dfrbp_1
xr1_f q1f qn1f low dbuf_f vdd vdd vss sg13g2_dfrbp_2
xr2_f q2f qn2f low dbuf_f vdd low low vdd vdd vss sg13g2_sdfbbp_1
xr3_f q3f low dbuf_f vdd vdd vss sg13g2_dfrbpq_1
xr4_f q4f low dbuf_f vdd vdd vss sg13g2_dfrbpq_1
xr5_f q5f low dbuf_f vdd vdd vss sg13g2_dfrbpq_1
xr6_f q6f low dbuf_f vdd vdd vss sg13g2_dfrbpq_1
xr7_f q7f low dbuf_f vdd vdd vss sg13g2_dfrbpq_1

* the time step of the path decks
.tran 1p 1.5n 0 5p
.meas tran rise_arrival trig v(d_rise) val={vdd/2} rise=1 targ v(dbuf_r) val={vdd/2} rise=1
.meas tran fall_arrival trig v(d_fall) val={vdd/2} fall=1 targ v(dbuf_f) val={vdd/2} fall=1
.end
