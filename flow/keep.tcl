# =============================================================================
# keep.tcl  Keep the delay cell and the output drivers
# =============================================================================
# OpenROAD counts the delay cell as a buffer and removes it at floorplan and in
# timing-driven global placement. The flag is stored in the database, so one
# hook ahead of the floorplan covers every later step.

set kept_cells {u_delay u_drive_hg u_drive_lg u_drive_bias}

foreach name $kept_cells {
  set cell [get_cells -quiet $name]
  if {[llength $cell] == 0} {
    utl::error FLW 901 "keep.tcl: instance $name is missing from the synthesised netlist"
  }
  set_dont_touch $cell
}

set_dont_touch [get_nets {hg_late hg_on lg_on bias_off}]
