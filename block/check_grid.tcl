# stop the flow when a supply pin of any instance is on no supply net, or the grid leaves a shape unconnected
set block [ord::get_db_block]

set unconnected 0
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if { [[$iterm getMTerm] getSigType] ni {POWER GROUND} } {
      continue
    }
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] ni {POWER GROUND} } {
      puts "unconnected supply pin [$inst getName]/[[$iterm getMTerm] getName]"
      incr unconnected
    }
  }
}
if { $unconnected > 0 } {
  error "$unconnected supply pins are on no supply net"
}

foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    puts "check_power_grid -net [$net getName]"
    check_power_grid -net [$net getName]
  }
}
