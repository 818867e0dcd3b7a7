# every instance as the schematic has it
set_dont_touch [get_cells *]

# clocks, power clocks and discharge pulses: no buffer, never a rail
foreach pattern {clk CLK CLK_N SCLK PC* DIS*} {
  set nets [get_nets -quiet $pattern]
  if {[llength $nets] > 0} {
    set_dont_touch $nets
  }
}
