* stand-in extraction of adbank_out_std for the coupling check, nets as Magic names their pieces
.subckt adbank_out_std A PAD IOVDD IOVSS VDD VSS
X0 an A__label0xt0 VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 ab an VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 ul__a_1t0 ab VSS VSS sg13_hv_nmos w=6u l=0.45u
X3 uh__a_2t0 an VSS VSS sg13_hv_nmos w=6u l=0.45u
X4 dl__a_3t0 ab VSS VSS sg13_hv_nmos w=6u l=0.45u
X5 dh__a_4t0 an VSS VSS sg13_hv_nmos w=6u l=0.45u
X6 pu1 ul__a_1t1 IOVSS IOVSS sg13_hv_nmos w=0.5u l=1u
X7 gp pu1 IOVSS IOVSS sg13_hv_nmos w=0.5u l=0.45u
X8 pd1 dl__a_3t1 IOVSS IOVSS sg13_hv_nmos w=0.5u l=1u
X9 gn pd1 IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u
X10 PAD gn IOVSS IOVSS sg13_hv_nmos w=30u l=0.45u
Rw0 ul__a_1t0 ul__a_1t1 12.5
Rw1 dl__a_3t0 dl__a_3t1 10.1
* opposite sense, ul to uh in two pieces (1.9 fF in all)
Cw0 ul__a_1t0 uh__a_2t0 1.2e-15
Cw1 ul__a_1t1 uh__a_2t0 0.7f
* opposite sense, 1.0 fF to dh and 0.5 fF to pu1
Cw2 ul__a_1t1 dh__a_4t0 1.0e-15
Cw3 pu1 ul__a_1t0 0.5e-15
* same sense and quiet nets, which do not count
Cw4 ul__a_1t0 dl__a_3t0 11e-15
Cw5 ul__a_1t0 IOVSS 5e-15
Cw6 uh__a_2t0 dh__a_4t0 12e-15
* dl to its opposite nets, 2.0 fF
Cw7 dl__a_3t1 pd1 2.0e-15
.ends adbank_out_std
