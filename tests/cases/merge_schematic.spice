* Schematic port order for the merge tests
.subckt top vdd vss inp outn vtail gain=1
.ends top
