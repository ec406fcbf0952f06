# report_dcalc of every arc of every instance, each under an @@arc mark that thresh-ager's reader
# (threshager/sta.py) follows: every input to every pin of its instance, checks at both min and max.

proc report_every_arc {} {
  foreach inst [get_cells *] {
    set pins [get_pins -of_objects $inst]
    foreach from $pins {
      if {[get_property $from direction] != "input"} {
        continue
      }
      foreach to $pins {
        set direction [get_property $to direction]
        if {$direction != "input" && $direction != "output"} {
          continue
        }
        puts "@@arc [get_full_name $from] [get_full_name $to] max"
        report_dcalc -from $from -to $to -max -digits 6
        if {$direction == "input"} {
          puts "@@arc [get_full_name $from] [get_full_name $to] min"
          report_dcalc -from $from -to $to -min -digits 6
        }
      }
    }
  }
  puts "@@end"
}
