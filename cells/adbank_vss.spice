* adbank_vss schematic
* Written apart from the layout; the pad is part of VSS, so the subcircuit has the four supply ports only.

.subckt adbank_vss IOVDD IOVSS VDD VSS

* VDD to VSS decoupling
* Five rows of lv NMOS capacitors in the isolated p-well on VSS, each of fourteen 8.4 um fingers at 3.8 um
* length, gate on VDD and source, drain and bulk on VSS. The long gate gives area; at 1.2 V on a 2.24 nm
* oxide each row holds about 6.9 pF by Cox W L. The rows are listed one by one, and netgen merges them.
XMC1 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14
XMC2 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14
XMC3 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14
XMC4 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14
XMC5 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14

* IOVDD to IOVSS decoupling
* The pad's lane crosses under the wide rails on Metal1 to Metal4 only, which the pad to rail count allows
* in this slice, so Metal5 is free for a cmim under each wide rail. The top plate comes first: under the IOVSS
* rail it is IOVSS over a Metal5 plate on IOVDD, and under the IOVDD rail IOVDD over a Metal5 plate on IOVSS.
* Each Metal5 plate runs on under the other rail and rises into it.
XC_iovss IOVSS IOVDD cap_cmim w=27.8u l=28.8u
XC_iovdd IOVDD IOVSS cap_cmim w=27.8u l=28.8u

.ends adbank_vss
