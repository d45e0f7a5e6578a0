# Magic writes GDS from a .mag; run as
#   UDM_MAG=cell.mag UDM_GDS=out.gds magic -dnull -noconsole -rcfile sky130A.magicrc mag_to_gds.tcl
if {[catch {
    set mag $::env(UDM_MAG)
    set gds $::env(UDM_GDS)
    load $mag
    if {[cellname list self] ne [file rootname [file tail $mag]]} {
        error "$mag did not load"
    }
    gds write $gds
} message]} {
    puts stderr "mag_to_gds: $message"
    quit -noprompt
}
quit -noprompt
