rc step response
.lib cornerMOSlv.lib mos_tt

.param res = 1k
v1 in 0 pulse(0 1.2 1n 10p 10p 5n 10n)
r1 in out {res}
c1 out 0 1p

.tran 5p 3n

.control
run
meas tran v_at_2n find v(out) at=2n
echo "v_out = $&v_at_2n"
.endc
.end
