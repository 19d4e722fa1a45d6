# Setup and hold of the routed block at tt and ss, with our Liberty and the block's extracted parasitics
set results $::env(BLOCK_RESULTS)
read_db $results/6_final.odb
define_corners tt ss
foreach corner {tt ss} {
  foreach lib [lsort [glob $::env(PLATFORM_DIR)/lib/$corner/*.lib]] {
    read_liberty -corner $corner $lib
  }
}
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {tt ss} {
  puts "corner $corner"
  report_checks -corner $corner -path_delay max -group_path_count 20 -format end
  report_checks -corner $corner -path_delay min -group_path_count 20 -format end
}
exit
