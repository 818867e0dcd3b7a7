# library block: SABL cells on CLK, the flip-flops on CLK_N and SCLK, 12.5 MHz
create_clock -name CLK -period 80 [get_ports CLK]
create_clock -name CLK_N -period 80 -waveform {40 80} [get_ports CLK_N]
create_clock -name SCLK -period 80 -waveform {35 55} [get_ports SCLK]
set_input_delay 1 -clock CLK_N [get_ports {sd_in sd_in_N}]
set_input_delay 1 -clock CLK [get_ports {sd_b* }]
set_output_delay 1 -clock SCLK [get_ports {sd_out sd_out_N}]
