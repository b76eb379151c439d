# env: RESULTS (the flow's results folder)
read_db $::env(RESULTS)/6_final.odb

set routed 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  } else {
    incr routed
  }
}
puts "routed net count $routed"
puts "unrouted net count $unrouted"

check_antennas -verbose
