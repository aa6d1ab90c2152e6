# ==============================================================================
# timing.tcl                     routed controller timed at one corner
# ==============================================================================

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(FLOW_SDC)

set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]
read_spef    $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated

# ------------------------------------------------------------------ checks
if {![check_setup -verbose]} {
    puts "Error: check_setup found paths without constraints"
    exit 1
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_power

# ------------------------------------------------------------------ figures
set block      [ord::get_db_block]
set dbu        [$block getDbUnitsPerMicron]
set cell_count 0
set cell_area  0.0

foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        continue
    }
    incr cell_count
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}

puts "flow_figure setup_slack_ns [worst_slack -max]"
puts "flow_figure hold_slack_ns [worst_slack -min]"
puts "flow_figure cell_count $cell_count"
puts "flow_figure cell_area_um2 [expr {$cell_area / double($dbu * $dbu)}]"
