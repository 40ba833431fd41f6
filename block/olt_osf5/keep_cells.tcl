# the supply pins are joined before dont_touch, because the power grid's global connection skips
# an instance that is marked dont_touch
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# the resizer must neither resize, buffer through nor remove the project's gates; the project's
# registers stay free, because clock tree synthesis and hold repair must reconnect their CLK and D
# pins, and DONT_USE_CELLS keeps any olt_* master from being swapped in
set registers {}
foreach inst [all_registers -cells] {
  lappend registers [get_full_name $inst]
}
foreach inst [get_cells -hierarchical *] {
  if { [string match olt_* [get_property $inst ref_name]]
       && [lsearch -exact $registers [get_full_name $inst]] < 0 } {
    set_dont_touch $inst
  }
}
