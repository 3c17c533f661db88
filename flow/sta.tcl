# One corner a session: its Liberty, the routed database and the flow's extracted parasitics.
# The database keeps the antenna diodes, which the flow's Verilog netlist leaves out.
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# PARASITICS
# The clock tree's dummy loads drive no net, so only a driver with a net must be annotated.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts -nonewline $annotation
set bare 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pins [get_pins -quiet $name]
  if {[llength $pins] != 1 || [get_nets -quiet -of_objects $pins] ne "NULL"} {
    incr bare
  }
}
puts "connected drivers without parasitics: $bare"

# CONSTRAINTS
check_setup -verbose

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
