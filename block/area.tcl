read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set micron [expr {double([[ord::get_db_tech] getDbUnitsPerMicron])}]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  set width [expr {[$box dx] / $micron}]
  set height [expr {[$box dy] / $micron}]
  puts [format "block: %s %.2f um by %.2f um, %.1f um2" $name $width $height [expr {$width * $height}]]
}
