umsel plain setup testbench, sg13g2_dfrbp_1, D rising against CLK rising
* A fast CLK pulse stores 0 first, then D rises {offset_ps} ps ahead of the measured CLK edge.
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
.options reltol=1e-4 abstol=1e-13

vvdd vdd 0 {vdd}
vvss vss 0 0
vreset_b reset_b 0 {vdd}
vclk clk 0 pwl(0 0 {store_rise} 0 {store_high} {vdd} {store_fall} {vdd} {store_low} 0 {clock_start} 0 {clock_end} {vdd})
vd d 0 pwl(0 0 {data_start} 0 {data_end} {vdd})
xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cl_q q 0 1f
cl_q_n q_n 0 1f

.tran {step} {stop}

* the store pulse must have left Q low before the measured edge
.meas tran q_stored find v(q) at={clock_start}
.meas tran qn_stored find v(q_n) at={clock_start}
.meas tran t_clock when v(clk)={half} rise=2
.meas tran t_q when v(q)={half} rise=1 td={clock_start}
.meas tran t_qn when v(q_n)={half} fall=1 td={clock_start}
.meas tran q_end find v(q) at={stop}
.meas tran qn_end find v(q_n) at={stop}
.end
