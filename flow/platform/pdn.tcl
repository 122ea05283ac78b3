# the rails are as wide as the tap cell's own supply pins on Metal1
proc hvst_rail_width { master_name } {
  set master [[ord::get_db] findMaster $master_name]
  if { $master == "NULL" } {
    error "pdn.tcl: no cell $master_name in the loaded LEF"
  }
  set widths {}
  foreach pin {VDD VSS} {
    set mterm [$master findMTerm $pin]
    if { $mterm == "NULL" } {
      error "pdn.tcl: $master_name has no pin $pin"
    }
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [[$box getTechLayer] getName] == "Metal1" } {
          lappend widths [expr { [$box yMax] - [$box yMin] }]
        }
      }
    }
  }
  set widths [lsort -unique -integer $widths]
  if { [llength $widths] != 1 } {
    error "pdn.tcl: the Metal1 supply pins of $master_name are not one width: $widths"
  }
  return [expr { double([lindex $widths 0]) / [[ord::get_db_tech] getDbUnitsPerMicron] }]
}

set rail_width [hvst_rail_width $::env(TAP_CELL_NAME)]

source $::env(PLATFORM_DIR)/global_connect.tcl

set_voltage_domain -name CORE -power VDD -ground VSS

# rails and straps
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer Metal4 -width $::env(HVST_STRAP_WIDTH) -spacing $::env(HVST_STRAP_SPACING) \
  -pitch $::env(HVST_STRAP_PITCH) -offset $::env(HVST_STRAP_OFFSET)
add_pdn_connect -grid grid -layers {Metal1 Metal4}
