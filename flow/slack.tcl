read_liberty $::env(SLACK_LIB)
read_verilog $::env(SLACK_NETLIST)
link_design $::env(SLACK_DESIGN)

# The SDC measures the mean clock arrival, which needs the wires, and sets
# the port loads, which are timed only once the SPEF is read again.
read_spef $::env(SLACK_SPEF)
set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)

puts "constraints_clean = [check_setup -verbose]"

# loaded drivers that the SPEF leaves without wires
with_output_to_variable listing { report_parasitic_annotation -report_unannotated }
set bare_drivers 0
foreach line [split $listing "\n"] {
  if {![regexp {^ (\S+)$} [string trimright $line] -> name]} continue
  set driver [get_pins -quiet $name]
  if {$driver ne ""} {
    set net [get_nets -quiet -of_objects $driver]
  } else {
    set net [get_nets -quiet $name]
  }
  if {$net eq ""} continue
  if {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
    incr bare_drivers
  }
}
puts "bare_drivers = $bare_drivers"

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
puts "endpoints = [llength [sta::endpoints]]"
puts "cells = [llength [get_cells *]]"
