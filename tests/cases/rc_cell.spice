* rc_cell, a 1 kohm series resistor as a stand-in cell for the characterisation tests
.subckt rc_cell A Y VDD VSS
r1 A Y 1k
.ends rc_cell
