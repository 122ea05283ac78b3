# tapcell puts one tap in every row at each step of the distance, so no
# device is farther than half of it from a tie; the latch-up limit itself
# is therefore a safe step
set tap_distance $::env(HVST_TAP_DISTANCE)
if { ![string is double -strict $tap_distance] || $tap_distance <= 0 } {
  error "tapcell.tcl: HVST_TAP_DISTANCE is '$tap_distance', not a distance in um"
}

# the tap also closes every row end, so no well or implant ends in the open
tapcell \
  -distance $tap_distance \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
