* a, as signoff copies a cell that it simulates from its schematic (a test case, no run made it)
.subckt a x
.ends
