figure that comes out as nan
.lib cornerMOSlv.lib mos_tt

v1 in 0 1.2
r1 in 0 1k

.op

.control
run
let zero = 0
let log_zero = ln(zero)
let not_a_number = log_zero - log_zero
echo "i_in = $&not_a_number"
.endc
.end
