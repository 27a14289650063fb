* adbank_dvss schematic

.subckt adbank_dvss IOVDD IOVSS VDD VSS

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

* MIM capacitors under the rails
* The top plate comes first. Under the IOVSS rail it is IOVSS over a Metal5 plate on IOVDD, and under the
* IOVDD rail it is IOVDD over a Metal5 plate on IOVSS.
XC_iovss IOVSS IOVDD cap_cmim w=58.8u l=28.8u
XC_iovdd IOVDD IOVSS cap_cmim w=58.8u l=28.8u

.ends adbank_dvss
