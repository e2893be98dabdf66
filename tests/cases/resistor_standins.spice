* resistor_standins.spice: ideal resistor pairs, B set times A, for the resistor bench tests
.subckt resistor_array A1 A2 B1 B2 SUB
RA A1 A2 1k
RB B1 B2 {k_array * 1k}
.ends
.subckt resistor_array_narrow A1 A2 B1 B2 SUB
RA A1 A2 33k
RB B1 B2 {k_narrow * 33k}
.ends
.subckt resistor_array_wide A1 A2 B1 B2 SUB
RA A1 A2 10k
RB B1 B2 {k_wide * 10k}
.ends
