# check_antennas on the routed block, with every ratio in the report, so
# that the reader sees each one against its limit and not only the verdict
foreach name {HVST_ANTENNA_ODB HVST_ANTENNA_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "antennas.tcl: $name is not set"
  }
}
read_db $::env(HVST_ANTENNA_ODB)
check_antennas -verbose -report_file $::env(HVST_ANTENNA_REPORT)
