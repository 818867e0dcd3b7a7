# no clock tree on the clocks and power clocks
set skipped {}
foreach pattern {clk CLK CLK_N SCLK PC*} {
  foreach net [get_nets -quiet $pattern] {
    lappend skipped [get_full_name $net]
  }
}
set_cts_config -skip_nets $skipped
