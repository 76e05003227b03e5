# Ninta sequencer extraction and netlists

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set block [ord::get_db_block]

# Check the routed database with the detailed router's own rules
drt::check_drc -output_file $::env(OUT)/route_drc.rpt

# Extract wire parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(OUT)/ninta_seq.spef

# Write the gate netlist with every placed instance
set scratch $::env(OUT)/ninta_seq.written.v
write_verilog $scratch
set source [open $scratch r]
set netlist [open $::env(OUT)/ninta_seq.v w]
puts $netlist "// ninta_seq routed gate netlist, written by flow/extract.tcl (write_verilog) from $::env(ODB)"
puts -nonewline $netlist [read $source]
close $source
close $netlist
file delete $scratch

# Write the transistor-level netlist. The window buffers are kept from remove_buffers by
# do-not-touch, which global_connect skips (ODB-0383), so it is cleared first.
foreach inst [$block getInsts] {
  $inst setDoNotTouch 0
}
global_connect
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
      error "[$inst getName] pin [[$iterm getMTerm] getName] has no supply net"
    }
  }
}
write_cdl -include_fillers -masters $::env(CDL) $::env(OUT)/ninta_seq.cdl

# Count placed instances by master
set counts [dict create]
set total 0
foreach inst [$block getInsts] {
  if {![$inst isPlaced]} {
    error "instance [$inst getName] is not placed"
  }
  dict incr counts [[$inst getMaster] getName]
  incr total
}

# Write the counts as yosys stat -json does, for the Liberty leakage sum
set rows {}
foreach master [lsort [dict keys $counts]] {
  lappend rows "        \"$master\": [dict get $counts $master]"
}
set report [open $::env(OUT)/cells.json w]
puts $report "{"
puts $report "  \"creator\": \"flow/extract.tcl, placed instances of $::env(ODB)\","
puts $report "  \"modules\": {"
puts $report "    \"\\\\ninta_seq\": {"
puts $report "      \"num_cells\": $total,"
puts $report "      \"num_cells_by_type\": {"
puts $report [join $rows ",\n"]
puts $report "      }"
puts $report "    }"
puts $report "  }"
puts $report "}"
close $report
puts "extract: $total placed instances of [dict size $counts] masters"
