read_db $::env(RESULTS_DIR)/6_final.odb

set antenna_nets [check_antennas]

set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $terminals > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted: [$net getName]"
    incr unrouted_nets
  }
}

puts "antenna_nets $antenna_nets"
puts "unrouted_nets $unrouted_nets"
