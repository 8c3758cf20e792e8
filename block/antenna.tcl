# run by block/antenna.py: openroad reads the routed block and checks its antennas
read_db $::env(ANTENNA_ODB)

# the nets and gate inputs that the report must list
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} {
    continue
  }
  puts "antenna net [$net getName]"
  foreach iterm [$net getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getIoType] eq "INPUT"} {
      puts "antenna input [$net getName] [[$iterm getInst] getName]/[$mterm getName] [[$mterm getMaster] getName]"
    }
  }
}

set violations [check_antennas -verbose -report_file $::env(ANTENNA_REPORT)]
puts "antenna violations $violations"
puts "antenna done"
