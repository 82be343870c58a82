read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# The derates are set again after the SDC so that the figures never rest on its copy.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics
# Unused adder outputs and the clock tree's dummy loads have no wire, so only a
# driver without parasitics that reaches a load is counted.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    puts "no parasitics: $name"
    incr unannotated
    continue
  }
  set net [$pin net]
  if {$net eq "NULL"} continue
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  incr loads [llength [get_ports -quiet -of_objects $net]]
  if {$loads > 0} {
    puts "no parasitics: $name"
    incr unannotated
  }
}
puts "unannotated loaded drivers $unannotated"

# paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
