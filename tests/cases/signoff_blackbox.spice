* alevel sign-off test case: a cell built from a subcircuit that no netlist defines.
* netgen compares it as a black box and says "match uniquely"; the gate must fail it.
.subckt wrap A Y
X0 A Y undefined_buffer
.ends
