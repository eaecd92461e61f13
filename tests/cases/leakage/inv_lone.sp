lone devices of sg13g2_inv_1 at DC
* Written apart from the leakage template. The test puts in the sizes of the converted netlist.
* Each device has its own ammeter: the off devices in their drains, the on devices in their gates.
.lib cornerMOSlv.lib mos_tt
.temp 25
.options gmin=1e-15

vrail rail 0 1.2

* A low: the off NMOS, drain at the rail, gate, source and bulk at 0
voffn rail drain_n 0
xoffn drain_n 0 0 0 sg13_lv_nmos w={wn} l={ln} ng=1 m=1

* A low: the on PMOS, gate at 0, source, drain and bulk at the rail
vgatep gate_p 0 0
xonp rail gate_p rail rail sg13_lv_pmos w={wp} l={lp} ng=1 m=1

* A high: the off PMOS, drain at 0, gate, source and bulk at the rail
voffp drain_p 0 0
xoffp drain_p rail rail rail sg13_lv_pmos w={wp} l={lp} ng=1 m=1

* A high: the on NMOS, gate at the rail, source, drain and bulk at 0
vgaten rail gate_n 0
xonn 0 gate_n 0 0 sg13_lv_nmos w={wn} l={ln} ng=1 m=1

.control
dc vrail 0 1.2 0.01
let last = length(v(rail)) - 1
let off_n = i(voffn)[last]
let off_p = i(voffp)[last]
let gate_n = i(vgaten)[last]
let gate_p = i(vgatep)[last]
print off_n
print off_p
print gate_n
print gate_p
.endc
.end
