* a subcircuit with no .ends
.subckt stage a b
r1 a b 2k
