* stand-ins for adbank_dvdd and adbank_dvss, 10 pF of decoupling each, for the pair deck tests
.subckt adbank_dvdd IOVDD IOVSS VDD VSS
c1 IOVDD IOVSS 10p
.ends adbank_dvdd

.subckt adbank_dvss IOVDD IOVSS VDD VSS
c1 IOVDD IOVSS 10p
.ends adbank_dvss
