# One corner of the routed controller

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design march_bist
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_RESULTS)/6_final.sdc

foreach library [get_libs *] {
  puts "library [get_name $library]"
}
report_checks -path_delay max -format end -group_path_count 100000 -digits 4
report_checks -path_delay min -format end -group_path_count 100000 -digits 4
puts "end of report"
