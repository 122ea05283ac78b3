# global_connect skips an instance that is dont_touch, so the supplies are
# connected first
source $::env(PLATFORM_DIR)/global_connect.tcl

# every ring, open segment and their output cells carry a topology prefix
# (c_, g_, gm_), as python -m hvst.rings names them; the flow must neither
# buffer nor resize them, or the topologies under comparison would change
foreach prefix {c g gm} {
  set instances [get_cells -quiet ${prefix}_*]
  set nets [get_nets -quiet ${prefix}_*]
  if { [llength $instances] == 0 || [llength $nets] == 0 } {
    error "dont_touch.tcl: no instance or net named ${prefix}_*"
  }
  set_dont_touch $instances
  set_dont_touch $nets
}
