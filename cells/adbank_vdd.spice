* adbank_vdd schematic
* Written apart from the layout; the pad is part of VDD, so the subcircuit has the four supply ports only.

.subckt adbank_vdd IOVDD IOVSS VDD VSS

* VDD to VSS decoupling
* Five rows of lv NMOS capacitors in the isolated p-well on VSS, each of fourteen 8.4 um fingers at 3.8 um
* length, gate on VDD and source, drain and bulk on VSS. The pad's crossing under the VSS rail runs on Metal2
* to Metal5 over them, so their source and drain meet on Metal1 under the fingers. The rows are listed one by
* one, and netgen merges them.
XMC1 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14
XMC2 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14
XMC3 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14
XMC4 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14
XMC5 VSS VDD VSS VSS sg13_lv_nmos w=117.6u l=3.8u ng=14

* No IOVDD to IOVSS decoupling: the pad's lane takes Metal1 to Metal5 across the slice under both wide rails,
* because the pad to rail count of this slice needs all five (see the supply resistance section of the user
* guide), and nothing else has room there.

.ends adbank_vdd
