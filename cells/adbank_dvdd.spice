* adbank_dvdd schematic

.subckt adbank_dvdd IOVDD IOVSS VDD VSS

* decoupling MOS capacitors
* Eleven rows, each of eleven 9.6 um fingers at 5 um length, with the gate on IOVDD and source, drain and
* bulk on IOVSS. The rows are listed one by one, and netgen merges them.
XMC1 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC2 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC3 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC4 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC5 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC6 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC7 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC8 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC9 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC10 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11
XMC11 IOVSS IOVDD IOVSS IOVSS sg13_hv_nmos w=105.6u l=5u ng=11

* MIM capacitors under the IOVSS rail
* The top plate (IOVSS) comes first. Each bottom plate is one of the two Metal5 strips that carry the pad
* across the IOVSS rail to IOVDD.
XC_left IOVSS IOVDD cap_cmim w=27.8u l=28.8u
XC_right IOVSS IOVDD cap_cmim w=27.8u l=28.8u

.ends adbank_dvdd
