# A ring's open chain of one lap in OpenSTA (DR9 of the design review): the annotation of its SPEF and
# report_dcalc of every arc, fresh from the Liberty or with the delays of an SDF read.
# Set before sourcing: liberty, verilog, design, spef, sdf ("" for none), input_slews (port, edge and
# value triples, the loop slews) and output_loads (port, edge and value triples, the first stage's pin).

read_liberty $liberty
read_verilog $verilog
link_design $design
read_spef $spef
foreach {port edge slew} $input_slews {
  set_input_transition -$edge $slew [get_ports $port]
}
foreach {port edge load} $output_loads {
  set_load -$edge -pin_load $load [get_ports $port]
}

puts "@@annotation"
report_parasitic_annotation -report_unannotated
puts "@@end"

if {$sdf != ""} {
  read_sdf $sdf
  puts "@@annotated"
  report_annotated_delay -cell -report_unannotated
  puts "@@end"
}

source [file join [file dirname [info script]] arcs.tcl]
report_every_arc
