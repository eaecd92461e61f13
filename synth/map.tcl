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
# ABC refuses a Liberty with fewer than three combinational cell classes, and
# our first library has only the inverter and NAND2. We therefore map to
# generic NAND and NOT gates and rename them to the library cells, whose pins
# (A, B, Y) match the Yosys gates.
yosys abc -g NAND
yosys opt_clean
yosys chtype -map {$_NAND_} sg13g2_nand2_1 -map {$_NOT_} sg13g2_inv_1

# report and write
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
