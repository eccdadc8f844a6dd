# Sequencer timing at one corner

# Stop the session on any error
proc fail {message} {
  puts stderr "timing: $message"
  exit 1
}

# Return the text that a report prints
proc capture {command} {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$status} {
    fail "'$command' failed: $message"
  }
  return $text
}

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set out $::env(FLOW_CHECKS)/$corner
file mkdir $out

# Read one Liberty corner and the routed design
puts "timing: $corner corner, [file tail $::env(FLOW_LIBERTY)]"
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Derate cells and nets by 5%, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Time the reset's recovery and removal too
set sta_recovery_removal_checks_enabled 1

# Require parasitics on every driver with a load. CTS's dummy loads drive
# nothing, so their outputs are left out.
set unannotated 0
foreach line [split [capture {report_parasitic_annotation -report_unannotated}] "\n"] {
  if {![regexp {^\s+(\S+/\S+)$} $line -> pin_name]} {
    continue
  }
  set pin [get_pins $pin_name]
  set loads 0
  foreach net [get_nets -quiet -of_objects $pin] {
    if {$net eq "NULL"} {
      continue
    }
    incr loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  }
  if {$loads > 0} {
    puts "timing: no parasitics on $pin_name"
    incr unannotated
  }
}
if {$unannotated > 0} {
  fail "$unannotated loaded drivers lack parasitics"
}

# Find the pins that the SDC leaves untimed and the flops behind them. N and
# CODE are false paths into the sequencer's synchronizers, so their ports
# carry no input delay and their first flops have no constrained path. Each
# such pin must reach one flop and nothing else, or a raw pin would feed logic.
set untimed_ports [get_ports {n_pin[*] code_pin[*]}]
set untimed_endpoints [get_fanout -from $untimed_ports -endpoints_only -flat]
if {[llength $untimed_ports] != 18 || [llength $untimed_endpoints] != [llength $untimed_ports]} {
  fail "[llength $untimed_ports] untimed N and CODE ports reach [llength $untimed_endpoints] endpoints, not one flop each"
}
set allowed {}
foreach port $untimed_ports {
  lappend allowed [get_full_name $port]
}
foreach pin $untimed_endpoints {
  lappend allowed [get_full_name $pin]
}

# Require every other input and endpoint to be constrained
set setup_text [capture {check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks}]
set problems {}
foreach line [split $setup_text "\n"] {
  set item [string trim $line]
  if {$item eq "" || [regexp {^Warning: There are [0-9]+ (input ports missing set_input_delay|unconstrained endpoints)\.$} $item]} {
    continue
  }
  if {[lsearch -exact $allowed $item] < 0} {
    lappend problems $item
  }
}
if {[llength $problems] > 0} {
  puts $setup_text
  fail "check_setup found problems: [join $problems {, }]"
}
puts "timing: [llength $untimed_ports] N and CODE ports untimed into [llength $untimed_endpoints] synchronizer flops"

# Write the worst paths
set paths [open $out/paths.rpt w]
foreach delay {max min} {
  puts $paths [capture [list report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3]]
}
close $paths

# Read the worst slacks
proc worst {delay} {
  set text [capture [list report_worst_slack -$delay -digits 4]]
  if {![regexp "worst slack $delay (-?\[0-9.\]+)" $text -> slack]} {
    fail "cannot read the worst $delay slack from '[string trim $text]'"
  }
  return $slack
}
set setup [worst max]
set hold [worst min]

# Count slew, capacitance and fanout violations
set electrical_text [capture {report_check_types -max_slew -max_capacitance -max_fanout -violators}]
set electrical [regexp -all {\(VIOLATED\)} $electrical_text]
set report [open $out/electrical.rpt w]
puts $report $electrical_text
close $report

# Write the corner's figures
set figures [open $out/figures.txt w]
puts $figures "setup_slack_ns = $setup"
puts $figures "hold_slack_ns = $hold"
puts $figures "electrical_violations = $electrical"
close $figures
puts "timing: $corner setup $setup ns, hold $hold ns, $electrical electrical violations"
