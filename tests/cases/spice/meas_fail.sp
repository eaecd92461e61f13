rc step that never reaches its target
.lib cornerMOSlv.lib mos_tt

v1 in 0 pulse(0 1.2 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p

.tran 5p 3n

.control
run
* v(out) stays below the 1.2 V supply, so 1.5 V is never crossed
meas tran t_rise trig v(in) val=0.6 rise=1 targ v(out) val=1.5 rise=1
echo "t_rise = $&t_rise"
.endc
.end
