umsel plain pin charge testbench, sg13g2_inv_1 pin A, one ramp each way
* Written apart from the capacitance template. Each edge has its own inverter, ramped 20-80 % in
* 40 ps after settling, with 1 fF on Y; the charge is the source current integrated over the ramp.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_inv_1.sp
.temp 25
.options reltol=1e-4 abstol=1e-13

.param vdd=1.2 ramp={40p/0.6} t0=0.5n
vvdd vdd 0 {vdd}
vvss vss 0 0
var ar 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd})
vaf af 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp} 0)
xr yr ar vdd vss sg13g2_inv_1
xf yf af vdd vss sg13g2_inv_1
cyr yr 0 1f
cyf yf 0 1f

.tran 1p 1.5n 0 1p
* the source takes charge in while A rises, so its current is negative then
.meas tran q_rise integ i(var) from={t0} to={t0+ramp}
.meas tran q_fall integ i(vaf) from={t0} to={t0+ramp}
.end
