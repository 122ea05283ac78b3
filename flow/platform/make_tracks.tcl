# routing layers of the row template and the direction each runs; pitch and
# offset are read from the technology LEF that the flow has loaded
set hvst_track_layers {
  Metal1 HORIZONTAL
  Metal2 VERTICAL
  Metal3 HORIZONTAL
  Metal4 VERTICAL
  Metal5 HORIZONTAL
}

proc hvst_layer_grid { tech name direction } {
  set layer [$tech findLayer $name]
  if { $layer == "NULL" } {
    error "make_tracks.tcl: the technology LEF has no layer $name"
  }
  if { [$layer getType] != "ROUTING" } {
    error "make_tracks.tcl: layer $name of the technology LEF is not a routing layer"
  }
  if { [$layer getDirection] != $direction } {
    error "make_tracks.tcl: layer $name runs [$layer getDirection] in the technology LEF, not $direction"
  }
  set pitch [$layer getPitch]
  if { $pitch <= 0 } {
    error "make_tracks.tcl: layer $name of the technology LEF has no PITCH"
  }
  set units [$tech getDbUnitsPerMicron]
  return [list [expr { double($pitch) / $units }] [expr { double([$layer getOffset]) / $units }]]
}

proc hvst_make_tracks { layers } {
  set tech [ord::get_db_tech]
  set names {}
  foreach {name direction} $layers {
    set grid($name) [hvst_layer_grid $tech $name $direction]
    set runs($name) $direction
    lappend names $name
  }

  # the cross tracks of a layer take the grid of its nearest neighbour that
  # runs the other way, so that vias land where both grids meet
  foreach name $names {
    set index [lsearch $names $name]
    set cross ""
    foreach neighbour [list [lindex $names [expr { $index - 1 }]] [lindex $names [expr { $index + 1 }]]] {
      if { $neighbour != "" && $runs($neighbour) != $runs($name) } {
        set cross $neighbour
        break
      }
    }
    if { $cross == "" } {
      error "make_tracks.tcl: layer $name has no neighbour that runs the other way"
    }
    lassign $grid($name) pitch offset
    lassign $grid($cross) cross_pitch cross_offset
    if { $runs($name) == "VERTICAL" } {
      make_tracks $name -x_pitch $pitch -x_offset $offset -y_pitch $cross_pitch -y_offset $cross_offset
    } else {
      make_tracks $name -y_pitch $pitch -y_offset $offset -x_pitch $cross_pitch -x_offset $cross_offset
    }
  }
}

hvst_make_tracks $hvst_track_layers
