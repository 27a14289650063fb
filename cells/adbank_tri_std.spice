* adbank_tri_std schematic

.subckt adbank_tri_std A EN PAD IOVDD IOVSS VDD VSS

* core-side enable logic, pull-up path on NAND(A, EN)
XMN_enb enb EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP_enb enb EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN_nand_a un A nand_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN_nand_en nand_mid EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP_nand_a un A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP_nand_en un EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN_ub ub un VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP_ub ub un VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* pull-down path on NOR(A, EN inverted)
XMN_nor_a dn A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN_nor_en dn enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP_nor_a dn A nor_mid VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP_nor_en nor_mid enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMN_db db dn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP_db db dn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* pull-up path level shifter
XMN_us1 ul ub VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMN_us2 uh un VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMP_us1 ul uh IOVDD IOVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMP_us2 uh ul IOVDD IOVDD sg13_hv_pmos w=1u l=0.4u ng=1

* pull-down path level shifter
XMN_ds1 dl db VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMN_ds2 dh dn VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMP_ds1 dl dh IOVDD IOVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMP_ds2 dh dl IOVDD IOVDD sg13_hv_pmos w=1u l=0.4u ng=1

* VDD-absent keeper, forces both latches to the off state
XMN_ksense keep VDD IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1
XMP_kload keep IOVSS IOVDD IOVDD sg13_hv_pmos w=0.5u l=10u ng=1
XMN_kup uh keep IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN_kdn dl keep IOVSS IOVSS sg13_hv_nmos w=2u l=0.45u ng=1

* pull-up taper
* XMP_pu1 is kept at 0.5 um so that pu1 rises slowly and the final PMOS starts to turn on gently. The supply
* slices' decoupling hands the onset of the pull-up current to the IOVSS lead, and at 1 um eight drivers
* put -12.5 mV on the analog ground.
XMN_pu1 pu1 ul IOVSS IOVSS sg13_hv_nmos w=0.5u l=1u ng=1
XMP_pu1 pu1 ul IOVDD IOVDD sg13_hv_pmos w=0.5u l=1u ng=1
* XMN_pu2 is 0.9 um long to slow the final PMOS turn-on. At 0.45 um the on-chip IOVDD overshot at the
* end of the pull-up edge and a quiet high PAD moved 0.43 V with twelve drivers on one supply pair.
XMN_pu2 gp pu1 IOVSS IOVSS sg13_hv_nmos w=0.5u l=0.9u ng=1
XMP_pu2 gp pu1 IOVDD IOVDD sg13_hv_pmos w=4u l=0.4u ng=1

* pull-down taper
XMN_pd1 pd1 dl IOVSS IOVSS sg13_hv_nmos w=0.5u l=1u ng=1
XMP_pd1 pd1 dl IOVDD IOVDD sg13_hv_pmos w=1u l=1u ng=1
XMN_pd2 gn pd1 IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1
* XMP_pd2 is narrowed rather than lengthened to slow the final NMOS turn-on, because its gate is pd1,
* which also turns the final NMOS off. A longer device loads pd1 and delays that turn-off.
XMP_pd2 gn pd1 IOVDD IOVDD sg13_hv_pmos w=0.6u l=1u ng=1

* final pair
XMN_out PAD gn IOVSS IOVSS sg13_hv_nmos w=30u l=0.45u ng=6
XMP_out PAD gp IOVDD IOVDD sg13_hv_pmos w=70u l=0.4u ng=14

.ends adbank_tri_std
