# Map the counter onto a Liberty library (yosys -c synth/map.tcl)
#
# UMSEL_LIBERTY names the library and UMSEL_NETLIST the mapped Verilog to
# write. Both are passed in the environment because yosys -c does not hand
# command-line arguments to the script.

set liberty $::env(UMSEL_LIBERTY)
set netlist $::env(UMSEL_NETLIST)
set here [file dirname [file normalize [info script]]]

# read and synthesise
yosys read_verilog [file join $here counter.v]
yosys synth -top counter

# flops
yosys dfflibmap -liberty $liberty

# logic
# The library holds sg13g2_buf_1 for this step: ABC refuses a Liberty with
# fewer than three combinational cell classes ("Library with only 2 cell
# classes cannot be used"), and with an inverter, a NAND2 and a NOR2 but no
# buffer its &nf mapper crashes.
yosys abc -liberty $liberty
yosys opt_clean

# report and write
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
