# Sequencer routed database checks

set results $::env(FLOW_RESULTS)
set out $::env(FLOW_CHECKS)/layout
file mkdir $out

# Read the routed and filled database
puts "layout: reading 6_final.odb"
read_db $results/6_final.odb
set block [ord::get_db_block]

# Count nets that break the antenna rules
set antennas [check_antennas -report_file $out/antennas.rpt]
if {![string is integer -strict $antennas]} {
  puts stderr "layout: check_antennas returned '$antennas'"
  exit 1
}

# Count a failed placement check as one violation, since it stops with an
# error rather than returning a count
set placement 0
if {[catch {check_placement -verbose -report_file $out/placement.rpt} message]} {
  puts "layout: placement check failed: $message"
  set placement 1
}

# Count nets with two or more pins and no wire. Every net counts, the
# clock trees included. Supply nets carry special wires from the grid
# instead of routed ones.
set nets 0
set unrouted 0
array set kinds {}
foreach net [$block getNets] {
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  set kind [$net getSigType]
  incr nets
  if {![info exists kinds($kind)]} {
    set kinds($kind) 0
  }
  incr kinds($kind)
  if {$kind eq "POWER" || $kind eq "GROUND"} {
    set routed [expr {[llength [$net getSWires]] > 0}]
  } else {
    set routed [expr {[$net getWire] ne "NULL"}]
  }
  if {!$routed} {
    puts "layout: unrouted [string tolower $kind] net [$net getName]"
    incr unrouted
  }
}
if {$nets == 0} {
  puts stderr "layout: no nets with two or more pins in the database"
  exit 1
}
foreach kind [lsort [array names kinds]] {
  puts "layout: $kinds($kind) [string tolower $kind] nets checked"
}
if {![info exists kinds(CLOCK)]} {
  puts stderr "layout: no clock nets in the database"
  exit 1
}

# Write the figures
set figures [open $out/figures.txt w]
puts $figures "antenna_violations = $antennas"
puts $figures "placement_violations = $placement"
puts $figures "unrouted_nets = $unrouted"
puts $figures "checked_nets = $nets"
puts $figures "clock_nets = $kinds(CLOCK)"
close $figures
puts "layout: $antennas antenna nets, placement [expr {$placement ? "failed" : "clean"}], $unrouted of $nets nets unrouted"
