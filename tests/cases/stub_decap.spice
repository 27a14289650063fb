* stub_decap, 10 pF from IOVDD to IOVSS as a stand-in supply slice for the decoupling tests
.subckt adbank_dvss IOVDD IOVSS VDD VSS
c1 IOVDD IOVSS 10p
.ends adbank_dvss
