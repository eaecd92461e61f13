deck that quits with a non-zero status
.lib cornerMOSlv.lib mos_tt

v1 a 0 1.2
r1 a 0 1k

.op

.control
run
echo "v_a = 1.2"
quit 3
.endc
.end
