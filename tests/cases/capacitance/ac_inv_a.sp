umsel AC admittance check, sg13g2_inv_1 pin A
* A is swept from 0 V to VDD in 48 steps, with 1 V of AC at 1 MHz on top
.lib cornerMOSlv.lib mos_tt
.include sg13g2_inv_1.sp
.temp 25
.options reltol=1e-4 abstol=1e-13

vvdd vdd 0 1.2
vvss vss 0 0
va a 0 dc 0 ac 1
xdut y a vdd vss sg13g2_inv_1
cl_y y 0 0.001p

.control
let point = 0
while point le 48
  let bias = point * 1.2 / 48
  alter va dc = $&bias
  ac lin 1 1e6 1e6
  * the source current flows out of the pin, so Im(I) is negative
  let farads = -imag(i(va)) / (2 * pi * 1e6)
  echo "c_$&point = $&farads"
  destroy all
  let point = point + 1
end
.endc
.end
