# Pixel register constraints, read before and again after the clock tree

source $::env(STROBE_TCL)

strobe_budgets [get_ports {SEL WR DATA[*] RST_N}] [get_ports {D[*] SIGN MASK}]

# hit path
# OUT falls whenever the discriminator fires, with no relation to the strobe, so its
# gate to HIT is held to a fixed 1 ns. HIT also follows MASK, which moves only on a
# strobe, and that path gets what the other outputs have: the period less 2 ns.
set_max_delay 1.0 -from [get_ports OUT] -to [get_ports HIT]
set_max_delay 8.0 -from [get_clocks STB] -to [get_ports HIT]
