source $::env(UDMON_ROOT)/block/supplies.tcl

set_voltage_domain -name CORE -power VPWR -ground VGND

define_pdn_grid -name core -voltage_domains CORE -pins met5
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.8 -offset 3.45
add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 13.6 -offset 3.4
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
