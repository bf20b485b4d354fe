# Figures of the routed decoder: areas, cells by type, wire length and the worst path at tt.
# openroad -exit block/report.tcl, with BLOCK (results folder), LIB and SDC in the environment
read_db $::env(BLOCK)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(BLOCK)/6_final.spef

set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
proc um2 { box dbu } {
  expr { double([$box dx]) * [$box dy] / $dbu / $dbu }
}

# Areas
set die [$block getDieArea]
set core [$block getCoreArea]
set die_area [um2 $die $dbu]
set core_area [um2 $core $dbu]
puts [format "die_um %.2f x %.2f" [expr { [$die dx] / double($dbu) }] [expr { [$die dy] / double($dbu) }]]
puts [format "die_area_um2 %.2f" $die_area]
puts [format "core_um %.2f x %.2f" [expr { [$core dx] / double($dbu) }] [expr { [$core dy] / double($dbu) }]]
puts [format "core_area_um2 %.2f" $core_area]

# Cells by type
array set count {}
array set area {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if { ![info exists count($name)] } {
    set count($name) 0
    set area($name) 0.0
  }
  incr count($name)
  set area($name) [expr { $area($name) + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set logic_area 0.0
set tap_area 0.0
foreach name [lsort [array names count]] {
  puts [format "cells %s %d %.4f" $name $count($name) $area($name)]
  if { [string match lr_sc__fill_* $name] } {
    continue
  } elseif { $name == "lr_sc__tap_1" } {
    set tap_area [expr { $tap_area + $area($name) }]
  } else {
    set logic_area [expr { $logic_area + $area($name) }]
  }
}
puts [format "logic_area_um2 %.4f" $logic_area]
puts [format "tap_area_um2 %.4f" $tap_area]
puts [format "utilisation_pct %.1f" [expr { 100.0 * ($logic_area + $tap_area) / $core_area }]]

# Routed wire length of the signal nets
set lengths $::env(BLOCK)/wire_length.csv
report_wire_length -net * -detailed_route -file $lengths
set length 0.0
set nets 0
set file [open $lengths]
gets $file
while { [gets $file line] >= 0 } {
  lassign $line tool net net_length pins
  set length [expr { $length + $net_length }]
  incr nets
}
close $file
puts [format "signal_nets_routed %d" $nets]
puts [format "wire_length_um %.1f" $length]

# Units of the tables below
report_units

# Net of every signal pin and port, for the limit tables
foreach net [$block getNets] {
  if { [$net getSigType] != "SIGNAL" } {
    continue
  }
  foreach iterm [$net getITerms] {
    puts "pin [[$iterm getInst] getName]/[[$iterm getMTerm] getName] [$net getName]"
  }
  foreach bterm [$net getBTerms] {
    puts "pin [$bterm getName] [$net getName]"
  }
}

# Slew and load of every pin against the Liberty's limits, checked by `lucidrows block-limits`.
# The row count is far above the block's pins, so a table that reaches it has been cut short.
puts [format "max_slew_violations %d" [sta::max_slew_violation_count]]
puts [format "max_capacitance_violations %d" [sta::max_capacitance_violation_count]]
report_check_types -max_slew -max_capacitance -max_count 10000 -digits 5

# Worst path at tt, with the input pins and nets that `lucidrows block-path` wires into its deck
report_checks -path_delay max -fields {slew cap fanout input_pin net} -digits 5
