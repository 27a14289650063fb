* stub_decap_core, 10 pF from VDD to VSS and 2 pF from IOVDD to IOVSS, a stand-in core supply slice for the
* decoupling tests
.subckt adbank_vss IOVDD IOVSS VDD VSS
c1 VDD VSS 10p
c2 IOVDD IOVSS 2p
.ends adbank_vss
