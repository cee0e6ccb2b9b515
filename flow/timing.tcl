read_db $::env(HUAL_ODB)
read_liberty $::env(HUAL_LIB)

set ::clock_tree_built 1
read_sdc $::env(HUAL_SDC)
read_spef $::env(HUAL_SPEF)

set reports $::env(HUAL_REPORT_DIR)
report_clock_properties > $reports/clocks.rpt
write_sdc -no_timestamp $reports/constraints.sdc
check_setup -verbose > $reports/check_setup.rpt

# outputs left open (unused half-adder sums, the tree's dummy loads) drive nets that the SPEF leaves out
set unloaded 0
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "output"} continue
  set net [get_nets -quiet -of_objects $pin]
  if {$net in {"" NULL} || ([llength [get_pins -of_objects $net]] == 1 && [get_ports -quiet -of_objects $net] eq "")} {
    incr unloaded
  }
}
report_parasitic_annotation > $reports/annotation.rpt
set out [open $reports/annotation.rpt a]
puts $out "Found $unloaded drivers without load."
close $out

report_checks -path_delay max -group_path_count 10 -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 10 -digits 4 > $reports/hold.rpt

# area goes to the log; power at the tool's default input activity
report_design_area
report_power -digits 6 > $reports/power.rpt
puts "timing reports written"
