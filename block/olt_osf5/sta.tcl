# OpenSTA on the routed olt_osf5 at both corners of the specification: the kit's Liberty and oltap's,
# the final netlist, SDC and parasitics; prints one line per corner and check for oltap's report
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set results $::env(RESULTS)

define_corners typ slow
read_liberty -corner typ $platform/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner typ $::env(OLTAP_BUILD)/lib/oltap_typ_1p20V_25C.lib
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner slow $::env(OLTAP_BUILD)/lib/oltap_slow_1p08V_125C.lib

read_verilog $results/6_final.v
link_design olt_osf5
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {typ slow} {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack -group_path_count 1] 0]
    if { $path == "" } {
      puts "oltap-sta $corner $check none"
      continue
    }
    puts [format "oltap-sta %s %s %.4f %s" $corner $check [get_property $path slack] \
            [get_full_name [get_property $path endpoint]]]
  }
}
set period [get_property [get_clocks clk] period]
puts [format "oltap-sta period %.4f" $period]

# the worst path through a threshold gate, for the report
report_checks -path_delay max -corner slow -through [get_pins {ch[*].vote/Y}] \
  -format full_clock_expanded -digits 4
