# SPGAL and CPO-SPGAL versions: stage k on PCk, with the waveform of phase k mod 4, 12.5 MHz
foreach stage {0 1 2 3 4 5} {
  set rise [expr {20 * ($stage % 4)}]
  create_clock -name PC$stage -period 80 -waveform [list $rise [expr {$rise + 40}]] [get_ports PC$stage]
}

# operands come from a stage on phase 3, the product goes to one on phase 2
set_input_delay 1 -clock PC3 [get_ports {a_* b_*}]
set_output_delay 1 -clock PC2 [get_ports {p_*}]
