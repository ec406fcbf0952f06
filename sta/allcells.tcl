# allcells in OpenSTA: the delay calculation of every arc, the SPEF's annotation and, given an SDF, the paths.
# Set before sourcing: liberty, spef, sdf ("" for none), input_slews and output_loads (port and value pairs),
# endpoints (pin or port and rise or fall pairs), and for a design other than allcells.v its netlist and top.

read_liberty $liberty
# another netlist, such as one Yosys mapped, when netlist and top are set
if {![info exists netlist] || $netlist eq ""} {
  set netlist [file join [file dirname [info script]] allcells.v]
  set top allcells
}
read_verilog $netlist
link_design $top
read_spef $spef
foreach {port slew} $input_slews {
  set_input_transition $slew [get_ports $port]
}
foreach {port load} $output_loads {
  set_load -pin_load $load [get_ports $port]
}

# annotation
puts "@@annotation"
report_parasitic_annotation -report_unannotated
puts "@@end"

# delay calculation, every input to every pin of its instance; checks at both min and max
source [file join [file dirname [info script]] arcs.tcl]
report_every_arc

# paths with the SDF's delays
if {$sdf != ""} {
  read_sdf $sdf
  puts "@@annotated"
  report_annotated_delay -cell -report_unannotated
  report_annotated_check -report_unannotated
  puts "@@end"
  foreach {name edge} $endpoints {
    set target [get_ports -quiet $name]
    if {[llength $target] == 0} {
      set target [get_pins $name]
    }
    puts "@@path $name $edge"
    report_checks -${edge}_to $target -unconstrained -path_delay max -digits 6
    puts "@@end"
  }
}
