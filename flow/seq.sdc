# Sequencer constraints, read before and again after the clock tree

source $::env(STROBE_TCL)

strobe_budgets [get_ports {START ADDR[*] SWEEP_SIGN WRITE WDATA[*] RST_N}] [all_outputs]
