# signal nets with two or more pins and no wire after detailed routing
read_db $::env(SEQFLOW_ODB)

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"
