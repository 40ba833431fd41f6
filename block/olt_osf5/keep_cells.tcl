# the supply pins are joined before dont_touch, because the power grid's global connection skips
# an instance that is marked dont_touch
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# the resizer must neither resize, buffer through nor remove the project's cells
foreach inst [get_cells -hierarchical *] {
  if { [string match olt_* [get_property $inst ref_name]] } {
    set_dont_touch $inst
  }
}
