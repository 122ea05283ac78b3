# for a design's POST_SYNTH_TCL: every instance of a central cell and every
# net on its pins is marked dont_touch, so the flow neither resizes nor
# buffers what the designer wrote; global_connect skips an instance that is
# dont_touch, so the supplies are connected first
if { ![info exists ::env(HVST_CENTRAL)] || $::env(HVST_CENTRAL) == "" } {
  error "dont_touch_central.tcl: HVST_CENTRAL is not set; the hvst platform's config.mk sets it"
}
source $::env(PLATFORM_DIR)/global_connect.tcl

set hvst_marked 0
foreach master $::env(HVST_CENTRAL) {
  foreach instance [get_cells -quiet -hierarchical -filter "ref_name == $master" *] {
    set_dont_touch $instance
    set nets [get_nets -quiet -of_objects [get_pins -of_objects $instance]]
    if { [llength $nets] > 0 } {
      set_dont_touch $nets
    }
    incr hvst_marked
  }
}
puts "dont_touch_central.tcl: $hvst_marked instance(s) of the central cells and the nets on their pins are dont_touch"
