# Routed timing at one corner

set corner $::env(STA_CORNER)
set clocks {tck clk_div}

proc check_failed {message} {
  puts "sta: $message"
  exit 1
}

# Load the routed design
read_db $::env(STA_DATABASE)
read_liberty $::env(STA_LIBERTY)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Apply the on-chip variation derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check the constraints
if { ![check_setup -verbose] } {
  check_failed "the constraints of the $corner corner are incomplete"
}

# Check the parasitics
# Dangling outputs (CTS dummy loads, an unused adder sum) carry no SPEF
# entry, so only a driver that reaches a load counts as unannotated.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]

set section ""
set missing 0
foreach line [split $annotation "\n"] {
  if { [regexp {^Found (\d+) (partially )?unannotated drivers} $line -> count partial] } {
    set section [expr { $partial eq "" ? "full" : "partial" }]
    if { $section eq "partial" && $count != 0 } {
      check_failed "$count drivers are partially annotated"
    }
    continue
  }
  set name [string trim $line]
  if { $name eq "" || $section ne "full" } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if { $net eq "" } {
    continue
  }
  set pins [llength [get_pins -of_objects $net]]
  set ports [llength [get_ports -quiet -of_objects $net]]
  if { $pins > 1 || $ports > 0 } {
    puts "sta: $name drives [get_full_name $net] without parasitics"
    incr missing
  }
}
if { $section eq "" } {
  check_failed "the parasitic annotation report could not be read"
}
if { $missing > 0 } {
  check_failed "$missing loaded nets have no parasitics"
}

# Report the worst path of every group
set result [open $::env(STA_RESULT) w]
foreach group [concat $clocks asynchronous] {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_group $group -path_delay $delay \
      -group_path_count 1]
    if { [llength $paths] == 0 } {
      if { $group in $clocks } {
        check_failed "no $check path found for $group"
      }
      continue
    }
    set path [lindex $paths 0]
    set slack [get_property $path slack]
    set endpoint [get_full_name [get_property $path endpoint]]
    puts [format "sta: %s %s %s slack %.3f ns at %s" \
      $corner $group $check $slack $endpoint]
    puts $result "$check $group $slack"
  }
}

# Report every path across the domains
# Every path must be bound by the maximum delay of the SDC. A direction with
# no path fails, because the bound would then have reached nothing.
foreach {launch capture} {clk_div tck tck clk_div} {
  set paths [find_timing_paths -from [get_clocks $launch] -to [get_clocks $capture] \
    -path_delay max -group_path_count 100 -endpoint_path_count 1]
  if { [llength $paths] == 0 } {
    check_failed "no crossing path found from $launch to $capture"
  }
  set worst ""
  foreach path $paths {
    set startpoint [get_full_name [get_property $path startpoint]]
    set endpoint [get_full_name [get_property $path endpoint]]
    if { ![$path is_path_delay] } {
      check_failed "the crossing from $startpoint to $endpoint has no maximum delay"
    }
    set slack [get_property $path slack]
    puts [format "sta: %s crossing slack %.3f ns from %s to %s" \
      $corner $slack $startpoint $endpoint]
    if { $worst eq "" || $slack < $worst } {
      set worst $slack
    }
  }
  puts $result "crossing $launch $capture [llength $paths] $worst"
}

# Cross-check against the worst slack of the whole design
foreach {check delay} {setup max hold min} {
  set slack [worst_slack -$delay]
  puts [format "sta: %s worst %s slack %.3f ns" $corner $check $slack]
  puts $result "$check all $slack"
}
close $result
