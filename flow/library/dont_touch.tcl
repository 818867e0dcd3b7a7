# power clocks and discharge pulses: no buffer, no resizing, never a rail
foreach pattern {PC* DIS*} {
  set nets [get_nets -quiet $pattern]
  if {[llength $nets] > 0} {
    set_dont_touch $nets
  }
}
