# sg13g2_stdcell baseline: operand and product registers on clk, 12.5 MHz
create_clock -name clk -period 80 [get_ports clk]
set_input_delay 1 -clock clk [get_ports {a[*] b[*]}]
set_output_delay 1 -clock clk [get_ports {p[*]}]
