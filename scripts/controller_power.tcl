# ==============================================================================
# controller_power.tcl           OpenSTA power of the synthesised controller
# ==============================================================================

set liberty  $::env(POWER_LIBERTY)
set netlist  $::env(POWER_NETLIST)
set activity $::env(POWER_VCD)
set report   $::env(POWER_REPORT)

read_liberty $liberty
read_verilog $netlist
link_design madtdc_ctrl

# 8 MHz conversion clock
create_clock -name clk -period 125 [get_ports clk]
set_load 0.005 [all_outputs]

read_vcd -scope controller_power_tb/dut $activity

report_power > $report
report_power
