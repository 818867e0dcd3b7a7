# SABL version: gates on CLK, operand registers on CLK_N, product registers on SCLK, 12.5 MHz
create_clock -name CLK -period 80 [get_ports CLK]
create_clock -name CLK_N -period 80 -waveform {40 80} [get_ports CLK_N]
create_clock -name SCLK -period 80 -waveform {35 55} [get_ports SCLK]
set_input_delay 1 -clock CLK_N [get_ports {a_* b_*}]
set_output_delay 1 -clock SCLK [get_ports {p_*}]
