* stand-in netlist with the kit's port names
.subckt sg13g2_IOPadTriOut4mA c2p c2p_en iovdd iovss pad vdd vss
X0 pad iovdd dpantenna l=1.26u w=27.78u
X1 iovss pad dantenna l=1.26u w=27.78u
R0 c2p pad 1k
.ends sg13g2_IOPadTriOut4mA
